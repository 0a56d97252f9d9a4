pfd_tran: phase-frequency detector widths, reset delay, skew and phase-test sweep
* ==================================================================
* pfd_tran.sp    PFD transient over a sweep of feedback offsets
* ==================================================================

.param period=1n tfirst=1.5n span=100 step=5 direction=1
.param cycles={2*span/step+1}
.param tzero={tfirst+span/step*period}
.param tstart={tzero-0.3n} tend={tfirst+cycles*period}

* ------------------------------------------------------------------
* supplies and control
* ------------------------------------------------------------------
vsup   vdd   0  {vdd}
vpfd   vddp  0  {vdd}
ven    en    0  pwl(0 0  0.8n 0  0.82n {vdd})

* ------------------------------------------------------------------
* reference and feedback through kit inverters
* ------------------------------------------------------------------
* The feedback period is one step longer than the reference period, so
* the feedback edge walks from span ps early to span ps late, one step
* a cycle, and meets the reference edge at tzero.
vref   refs  0  pulse(0 {vdd} {tfirst} 20p 20p {period/2-20p} {period})
vfb    fbs   0  pulse(0 {vdd} {tfirst-direction*span*1p} 20p 20p {period/2-20p} {period+direction*step*1p})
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
* aligned cycle
* ------------------------------------------------------------------
.meas tran up_rise   when v(up)={vdd/2}  rise=1 from={tstart}
.meas tran up_fall   when v(up)={vdd/2}  fall=1 from={tstart}
.meas tran upb_fall  when v(upb)={vdd/2} fall=1 from={tstart}
.meas tran upb_rise  when v(upb)={vdd/2} rise=1 from={tstart}
.meas tran dn_rise   when v(dn)={vdd/2}  rise=1 from={tstart}
.meas tran dn_fall   when v(dn)={vdd/2}  fall=1 from={tstart}
.meas tran dnb_fall  when v(dnb)={vdd/2} fall=1 from={tstart}
.meas tran dnb_rise  when v(dnb)={vdd/2} rise=1 from={tstart}
.meas tran pfd_i     avg i(vpfd) from={tstart} to={tstart+period}

.meas tran up_width_ps     param='(up_fall-up_rise)*1e12'
.meas tran dn_width_ps     param='(dn_fall-dn_rise)*1e12'
.meas tran reset_delay_ps  param='min(up_width_ps, dn_width_ps)'
.meas tran up_skew_ps      param='max(abs(upb_fall-up_rise), abs(upb_rise-up_fall))*1e12'
.meas tran dn_skew_ps      param='max(abs(dnb_fall-dn_rise), abs(dnb_rise-dn_fall))*1e12'
.meas tran pfd_current_ua  param='-pfd_i*1e6'

* ------------------------------------------------------------------
* sweep waveforms for the threshold read-out
* ------------------------------------------------------------------
* Batch ngspice runs the deck's analyses again after a control block
* that does not quit, which would double the run.
.control
run
write pfd_sweep.raw v(ref) v(fb) v(wide)
quit
.endc

.end
