noise_filter: filter and bias noise at the ring's control ports
* ---------------------------------------------------------------------------
* noise_filter.sp  filter and bias noise at fst and slw, ring loaded
* ---------------------------------------------------------------------------
.include ../spice/filter.sp

.param band=8

* ---------------------------------------------------------------------------
* supplies, bias and band
* ---------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vring  vddr   0     {vdd}
Ven    en     0     {vdd}
Vpre   preset 0     0
Xbias  en     iref  vbn vbp vcm vdd 0 bias
Vb3    band3  0     {vdd*floor(band/8)}
Vb2    band2  0     {vdd*(floor(band/4)-2*floor(band/8))}
Vb1    band1  0     {vdd*(floor(band/2)-2*floor(band/4))}
Vb0    band0  0     {vdd*(band-2*floor(band/2))}

* ---------------------------------------------------------------------------
* filter with the pump as an ideal current, ring on fst and slw
* ---------------------------------------------------------------------------
* In lock the pump is off for all but its reset overlap, so its outputs are
* open here; its own noise is read by the pump's run.
Iinp   0      xp    dc 0 ac 1
Iinn   xn     0     dc 0 ac 1
Xfilt  xp     xn    preset vcm vbn fst slw vdd 0 filter
Xring  fst    slw   band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vddr 0 ring
* pump reference diode as the iref load, as in the bias bench
Nload  iref   iref  0     0     nmos_lvt l=40n nfin=16

.nodeset v(vbn)=0.32 v(fst)={vdd/2} v(slw)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2}

* wire load on each net of the deck
Cwband0   band0   0  {cwire}
Cwband1   band1   0  {cwire}
Cwband2   band2   0  {cwire}
Cwband3   band3   0  {cwire}
Cwen      en      0  {cwire}
Cwfst     fst     0  {cwire}
Cwiref    iref    0  {cwire}
Cwp0      p0      0  {cwire}
Cwp1      p1      0  {cwire}
Cwp2      p2      0  {cwire}
Cwp3      p3      0  {cwire}
Cwp4      p4      0  {cwire}
Cwp5      p5      0  {cwire}
Cwp6      p6      0  {cwire}
Cwp7      p7      0  {cwire}
Cwpreset  preset  0  {cwire}
Cwslw     slw     0  {cwire}
Cwvbn     vbn     0  {cwire}
Cwvbp     vbp     0  {cwire}
Cwvcm     vcm     0  {cwire}
Cwvdd     vdd     0  {cwire}
Cwvddr    vddr    0  {cwire}
Cwxn      xn      0  {cwire}
Cwxp      xp      0  {cwire}

.control
op
print v(fst)-v(slw)
.endc
.end
