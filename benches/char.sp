char: filter driven by current pulses, the ring on fst and slw
* ---------------------------------------------------------------------------
* char.sp  filter driven by current pulses, ring loaded
* ---------------------------------------------------------------------------
.include ../spice/filter.sp

.param band   = 4
.param preset = 0
.param tpre   = 1n
.param iamp   = 5u
.param istep  = 0
.param edge   = 20p
.param tup    = 5n
.param wup    = 2n
.param pup    = 4n
.param nup    = 1
.param tdn    = 1
.param wdn    = 2n
.param pdn    = 4n
.param ndn    = 1
.param tstop  = 100n
.param tmax   = 0.5n

.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* ---------------------------------------------------------------------------
* supplies and controls
* ---------------------------------------------------------------------------
Vdd    vdd    0    {vdd}
Vdr    vdr    0    {vdd}
Ven    en     0    {vdd}
* Preset closes after the operating point, which with C2 shorted was not
* found at fast.
Vpre   pre    0    pwl(0 0 {tpre} 0 {tpre+edge} {vdd*preset})
Vb3    band3  0    {vdd*floor(band/8)}
Vb2    band2  0    {vdd*(floor(band/4)-2*floor(band/8))}
Vb1    band1  0    {vdd*(floor(band/2)-2*floor(band/4))}
Vb0    band0  0    {vdd*(band-2*floor(band/2))}

* ---------------------------------------------------------------------------
* current pulses
* ---------------------------------------------------------------------------
* Ideal currents keep the pump's own mismatch and 19.4 uA full scale out of
* the filter's figures. UP drives iamp into xp and out of xn, DN the
* reverse, as the pump's steering does. Widths are read at half height.
* UP pulse k (from 0) carries iamp + k istep, a staircase in one run. The
* step changes while the gate is low, so the current stays continuous.
Vupg   upg    0    pulse(0 1 {tup} {edge} {edge} {wup-edge} {pup} {nup})
Vdng   dng    0    pulse(0 1 {tdn} {edge} {edge} {wdn-edge} {pdn} {ndn})
Bxp    0      xp   i={(iamp+istep*floor(max(time-tup+edge, 0)/pup))*v(upg) - iamp*v(dng)}
Bxn    xn     0    i={(iamp+istep*floor(max(time-tup+edge, 0)/pup))*v(upg) - iamp*v(dng)}

* ---------------------------------------------------------------------------
* bias and filter
* ---------------------------------------------------------------------------
* iref and vbp go unused, and their sources sit at the rail with no current.
Xbias  en     iref  vbn   vbp   vcm   vdd   0     bias
Xfilt  xp     xn    pre   vcm   vbn   fst   slw   vdd   0     filter

* ---------------------------------------------------------------------------
* ring load
* ---------------------------------------------------------------------------
* The ring's starving gates load fst and slw. ph0 is held at vss, so the
* ring stands still with its rails biased as in the loop and the steps are
* set by the pulses, not by a running ring.
Xring  fst    slw   band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+      vdr    0     ring
Vstop  ph0    0     0

* ---------------------------------------------------------------------------
* wire load
* ---------------------------------------------------------------------------
Cwxp   xp     0    {cwire}
Cwxn   xn     0    {cwire}
Cwfst  fst    0    {cwire}
Cwslw  slw    0    {cwire}
Cwcm   vcm    0    {cwire}
Cwref  iref   0    {cwire}
Cwbn   vbn    0    {cwire}
Cwbp   vbp    0    {cwire}
Cwen   en     0    {cwire}
Cwpre  pre    0    {cwire}
Cwb3   band3  0    {cwire}
Cwb2   band2  0    {cwire}
Cwb1   band1  0    {cwire}
Cwb0   band0  0    {cwire}
Cwph0  ph0    0    {cwire}
Cwph1  ph1    0    {cwire}
Cwph2  ph2    0    {cwire}
Cwph3  ph3    0    {cwire}
Cwph4  ph4    0    {cwire}
Cwph5  ph5    0    {cwire}
Cwph6  ph6    0    {cwire}
Cwph7  ph7    0    {cwire}
Cwvdd  vdd    0    {cwire}
Cwvdr  vdr    0    {cwire}
Cwupg  upg    0    {cwire}
Cwdng  dng    0    {cwire}

.nodeset v(fst)={vdd/2} v(slw)={vdd/2} v(vcm)={vdd/2}
.nodeset v(xfilt.sp)={vdd/2} v(xfilt.sn)={vdd/2}

.control
tran 10p $&tstop 0 $&tmax
set wr_singlescale
wrdata char.txt v(fst) v(slw) v(vcm)
let r2_ohm = @r.xfilt.r2p[resistance]
let r3_ohm = @r.xfilt.r3p[resistance]
let c1_f   = @c.xfilt.c1[capacitance]
let c2_f   = @c.xfilt.c2p[capacitance]
echo "r2_ohm = $&r2_ohm"
echo "r3_ohm = $&r3_ohm"
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
let steps = length(time)
echo "steps = $&steps"
.endc
