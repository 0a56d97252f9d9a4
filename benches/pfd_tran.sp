pfd_tran: phase-frequency detector widths, reset delay, phase test and skew
* ==================================================================
* pfd_tran.sp    PFD transient at fixed input phase steps
* ==================================================================

.param dt=0 dtw=100
.param period=2.5n tfirst=1.5n tlast={tfirst+3*period}
.param tstart={tlast-0.6n} tend={tlast+1.5n}

* feedback edge of each cycle: dtw ps early, dtw ps late, then twice dt
.param fb0={tfirst-dtw*1p}          fb1={tfirst+period+dtw*1p}
.param fb2={tfirst+2*period+dt*1p}  fb3={tfirst+3*period+dt*1p}

* ------------------------------------------------------------------
* supplies and control
* ------------------------------------------------------------------
vsup   vdd   0  {vdd}
vpfd   vddp  0  {vdd}
ven    en    0  pwl(0 0  0.8n 0  0.82n {vdd})

* ------------------------------------------------------------------
* reference and feedback through kit inverters
* ------------------------------------------------------------------
vref   refs  0  pulse(0 {vdd} {tfirst} 20p 20p {period/2-20p} {period})
vfb    fbs   0  pwl(0 0
+  {fb0} 0  {fb0+20p} {vdd}  {fb0+period/2} {vdd}  {fb0+period/2+20p} 0
+  {fb1} 0  {fb1+20p} {vdd}  {fb1+period/2} {vdd}  {fb1+period/2+20p} 0
+  {fb2} 0  {fb2+20p} {vdd}  {fb2+period/2} {vdd}  {fb2+period/2+20p} 0
+  {fb3} 0  {fb3+20p} {vdd}  {fb3+period/2} {vdd}  {fb3+period/2+20p} 0)
xref1  0 vdd  refs  refm  INVx1_ASAP7_75t_R
xref2  0 vdd  refm  ref   INVx2_ASAP7_75t_R
xfb1   0 vdd  fbs   fbm   INVx1_ASAP7_75t_R
xfb2   0 vdd  fbm   fb    INVx2_ASAP7_75t_R

* ------------------------------------------------------------------
* detector and pump switch loads
* ------------------------------------------------------------------
xdut   ref fb en up upb dn dnb wide vddp 0  pfd
cup    up    0  {5f*cscale}
cupb   upb   0  {5f*cscale}
cdn    dn    0  {5f*cscale}
cdnb   dnb   0  {5f*cscale}
cwide  wide  0  {1f*cscale}

* The operating point does not converge at reltol 1e-4 at the fast corner,
* so the run starts from uic with en low, which resets the latches.
.tran 0.5p {tend} uic

* ------------------------------------------------------------------
* phase test at a fixed early and late feedback edge
* ------------------------------------------------------------------
.meas tran early_v   find v(wide) at={tfirst+period/2}
.meas tran late_v    find v(wide) at={tfirst+3*period/2}
.meas tran wide_fb_early  param='early_v > vdd/2 ? 1 : 0'
.meas tran wide_fb_late   param='late_v > vdd/2 ? 1 : 0'

* ------------------------------------------------------------------
* last reference cycle
* ------------------------------------------------------------------
.meas tran up_rise   when v(up)={vdd/2}  rise=1 from={tstart}
.meas tran up_fall   when v(up)={vdd/2}  fall=1 from={tstart}
.meas tran upb_fall  when v(upb)={vdd/2} fall=1 from={tstart}
.meas tran upb_rise  when v(upb)={vdd/2} rise=1 from={tstart}
.meas tran dn_rise   when v(dn)={vdd/2}  rise=1 from={tstart}
.meas tran dn_fall   when v(dn)={vdd/2}  fall=1 from={tstart}
.meas tran dnb_fall  when v(dnb)={vdd/2} fall=1 from={tstart}
.meas tran dnb_rise  when v(dnb)={vdd/2} rise=1 from={tstart}
.meas tran wide_v    find v(wide) at={tlast+period/2}
.meas tran pfd_i     avg i(vpfd) from={tlast-period-0.3n} to={tlast-0.3n}

.meas tran up_width_ps     param='(up_fall-up_rise)*1e12'
.meas tran dn_width_ps     param='(dn_fall-dn_rise)*1e12'
.meas tran reset_delay_ps  param='min(up_width_ps, dn_width_ps)'
.meas tran wide            param='wide_v > vdd/2 ? 1 : 0'
.meas tran up_skew_ps      param='max(abs(upb_fall-up_rise), abs(upb_rise-up_fall))*1e12'
.meas tran dn_skew_ps      param='max(abs(dnb_fall-dn_rise), abs(dnb_rise-dn_fall))*1e12'
.meas tran pfd_current_ua  param='-pfd_i*1e6'

.end
