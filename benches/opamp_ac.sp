opamp_ac
* ---------------------------------------------------------------------------
* opamp_ac.sp  op-amp gain, loop gain, swing and noise
* ---------------------------------------------------------------------------

* supplies and bias
Vdd    vdd   0     {vdd}
Vdda   vdda  0     {vdd}
Vcm    vcm   0     {vdd/2}
Ibias  vdd   vbn   10u
Nref   vbn   vbn   0     0     nmos_lvt l=40n nfin=4

* differential drive
Vin    vin   0     dc 0 ac 1
Edp    dp    vcm   vin   0     0.5
Edn    dn    vcm   vin   0     -0.5

* ---------------------------------------------------------------------------
* open loop at vcm
* ---------------------------------------------------------------------------
* The inductors close a unity loop at DC only, so the outputs sit at vcm.
Cop    dp    olp   1
Con    dn    oln   1
Lop    olop  oln   1G
Lon    olon  olp   1G
Xol    olp   oln   olop  olon  vcm   vbn   vdda  0     opamp

* ring starving gates and the C2 branch
Clop   olop  0     50f
Clon   olon  0     50f
Rfop   olop  fop   {12.6k*rscale} noisy=0
Cfop   fop   vcm   {18.4p*cscale}
Rfon   olon  fon   {12.6k*rscale} noisy=0
Cfon   fon   vcm   {18.4p*cscale}

* ---------------------------------------------------------------------------
* open loop at the swing ends
* ---------------------------------------------------------------------------
* The offsets push outp to vdd - 0.1 and outn to 0.1 while both inputs stay at vcm.
Csp    dp    swp   1
Csn    dn    swn   1
Lsp    swop  swfp  1G
Vswp   swfp  swn   {vdd/2-0.1}
Lsn    swon  swfn  1G
Vswn   swfn  swp   {0.1-vdd/2}
Xsw    swp   swn   swop  swon  vcm   vbn   vdd   0     opamp
Clsp   swop  0     50f
Clsn   swon  0     50f
Rfsp   swop  fsp   {12.6k*rscale}
Cfsp   fsp   vcm   {18.4p*cscale}
Rfsn   swon  fsn   {12.6k*rscale}
Cfsn   fsn   vcm   {18.4p*cscale}

* ---------------------------------------------------------------------------
* loop gain with the filter network
* ---------------------------------------------------------------------------
* The loop is broken at the op-amp inputs, whose gates draw no current.
Clgp   dp    lgp   1
Clgn   dn    lgn   1
Llgp   sumn  lgp   1G
Llgn   sump  lgn   1G
Xlg    lgp   lgn   lgop  lgon  vcm   vbn   vdd   0     opamp
Cllp   lgop  0     50f
Clln   lgon  0     50f
R1a    xa    ja    {1k*rscale}
R2a    ja    sump  {6k*rscale}
R1b    xb    jb    {1k*rscale}
R2b    jb    sumn  {6k*rscale}
C1     ja    jb    {0.48p*cscale}
Rba    sump  vcm   {2Meg*rscale}
Rbb    sumn  vcm   {2Meg*rscale}
R3a    lgop  ma    {12.6k*rscale}
C2a    ma    sump  {18.4p*cscale}
R3b    lgon  mb    {12.6k*rscale}
C2b    mb    sumn  {18.4p*cscale}

.nodeset v(vbn)=0.32
+ v(olop)={vdd/2} v(olon)={vdd/2} v(olp)={vdd/2} v(oln)={vdd/2}
+ v(swop)={vdd-0.1} v(swon)=0.1 v(swp)={vdd/2} v(swn)={vdd/2}
+ v(lgop)={vdd/2} v(lgon)={vdd/2} v(lgp)={vdd/2} v(lgn)={vdd/2}

.control
op
let supply_ua = -1e6*i(vdda)
let power_uw = supply_ua*v(vdda)
let swing_high_v = v(swop)
let swing_low_v = v(swon)
let cm_offset_mv = 1e3*((v(olop)+v(olon))/2-v(vcm))
let tail_vds_v = v(xol.tail)
let pair_vds_v = v(xol.d1n)-v(xol.tail)
echo "tail_vds_v = $&tail_vds_v"
echo "pair_vds_v = $&pair_vds_v"
echo "cm_offset_mv = $&cm_offset_mv"
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"

ac dec 40 1k 20G
let aol = v(olop)-v(olon)
let aol_db = db(aol)
let aol_ph = 180/pi*cph(aol)
let asw_db = db(v(swop)-v(swon))
let tlg = v(sump)-v(sumn)
let tlg_db = db(tlg)
let tlg_ph = 180/pi*cph(tlg)

let dc_gain_db = aol_db[0]
let swing_gain_db = asw_db[0]
let ugb_hz = -1
let ph_ugb = 0
let loop_hz = -1
let ph_loop = 0
meas ac ugb_hz when aol_db=0 fall=1
meas ac ph_ugb find aol_ph at=ugb_hz
meas ac loop_hz when tlg_db=0 fall=last
meas ac ph_loop find tlg_ph at=loop_hz
let ugb_mhz = ugb_hz/1e6
let pm_unity_deg = 180+ph_ugb
let loop_ugb_mhz = loop_hz/1e6
let phase_margin_deg = 180+ph_loop
echo "dc_gain_db = $&dc_gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_unity_deg = $&pm_unity_deg"
echo "loop_ugb_mhz = $&loop_ugb_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "swing_gain_db = $&swing_gain_db"

* Noise from .noise needs the default solver.
noise v(olop,olon) vin lin 1 10e6 10e6 1
let noise_nv = 1e9*inoise_spectrum

echo "noise_nv = $&noise_nv"
.endc
.end
