* ==================================================================
* pfd.sp    tri-state NAND phase-frequency detector
* ==================================================================

* ------------------------------------------------------------------
* gates
* ------------------------------------------------------------------
.subckt pfd_inv a y vdd vss wn=1 wp=1 len=20n
Nn   y  a  vss  vss  nmos_slvt  l={len}  nfin={wn}
Np   y  a  vdd  vdd  pmos_slvt  l={len}  nfin={wp}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss wn=2 wp=1
Nna  y   a  mid  vss  nmos_slvt  l=20n  nfin={wn}
Nnb  mid b  vss  vss  nmos_slvt  l=20n  nfin={wn}
Npa  y   a  vdd  vdd  pmos_slvt  l=20n  nfin={wp}
Npb  y   b  vdd  vdd  pmos_slvt  l=20n  nfin={wp}
.ends pfd_nand2

.subckt pfd_nand2s a b y vdd vss
Nna1 y   a  m1   vss  nmos_slvt  l=20n  nfin=1
Nnb1 m1  b  vss  vss  nmos_slvt  l=20n  nfin=1
Nnb2 y   b  m2   vss  nmos_slvt  l=20n  nfin=1
Nna2 m2  a  vss  vss  nmos_slvt  l=20n  nfin=1
Npa  y   a  vdd  vdd  pmos_slvt  l=20n  nfin=1
Npb  y   b  vdd  vdd  pmos_slvt  l=20n  nfin=1
.ends pfd_nand2s

.subckt pfd_nor2 a b y vdd vss wn=1 wp=2
Nna  y   a  vss  vss  nmos_slvt  l=20n  nfin={wn}
Nnb  y   b  vss  vss  nmos_slvt  l=20n  nfin={wn}
Npa  y   a  m1   vdd  pmos_slvt  l=20n  nfin={wp}
Npb  m1  b  vdd  vdd  pmos_slvt  l=20n  nfin={wp}
.ends pfd_nor2

.subckt pfd_nand3 a b c y vdd vss wn=2 wp=1
Nna  y   a  m1   vss  nmos_slvt  l=20n  nfin={wn}
Nnb  m1  b  m2   vss  nmos_slvt  l=20n  nfin={wn}
Nnc  m2  c  vss  vss  nmos_slvt  l=20n  nfin={wn}
Npa  y   a  vdd  vdd  pmos_slvt  l=20n  nfin={wp}
Npb  y   b  vdd  vdd  pmos_slvt  l=20n  nfin={wp}
Npc  y   c  vdd  vdd  pmos_slvt  l=20n  nfin={wp}
.ends pfd_nand3

* Stacked long-channel inverter, the unit of both delay lines
.subckt pfd_delay a y vdd vss len=40n
Nn1  y   a  n1   vss  nmos_slvt  l={len}  nfin=1
Nn2  n1  a  vss  vss  nmos_slvt  l={len}  nfin=1
Np1  y   a  p1   vdd  pmos_slvt  l={len}  nfin=1
Np2  p1  a  vdd  vdd  pmos_slvt  l={len}  nfin=1
.ends pfd_delay

* Complementary output pair: the pass gate matches the inverter's delay,
* and the small cross-coupled pair pulls the two crossings together
.subckt pfd_split in out outb vdd vss
Nt   pass vdd  in   vss  nmos_slvt  l=20n  nfin=2
Ntp  pass vss  in   vdd  pmos_slvt  l=20n  nfin=2
xi   in   inv        vdd  vss  pfd_inv  wn=2  wp=2
xo   pass out        vdd  vss  pfd_inv  wn=8  wp=8
xob  inv  outb       vdd  vss  pfd_inv  wn=8  wp=8
xk1  out  outb       vdd  vss  pfd_inv  wn=1  wp=1
xk2  outb out        vdd  vss  pfd_inv  wn=1  wp=1
.ends pfd_split

* ------------------------------------------------------------------
* detector
* ------------------------------------------------------------------
.subckt pfd ref fb en up upb dn dnb wide vdd vss

* input inverters
xri  ref  refb  vdd vss  pfd_inv  wn=2 wp=2
xfi  fb   fbb   vdd vss  pfd_inv  wn=2 wp=2

* up latch
xua  refb  upn   ua           vdd vss  pfd_nand2
xub  ua    uc    ub           vdd vss  pfd_nand2
xuc  ub    rstn  uc           vdd vss  pfd_nand2
xun  ua    ub    rstn  upn    vdd vss  pfd_nand3  wn=2 wp=2

* down latch
xda  fbb   dnn   da           vdd vss  pfd_nand2
xdb  da    dc    db           vdd vss  pfd_nand2
xdc  db    rstn  dc           vdd vss  pfd_nand2
xdn  da    db    rstn  dnn    vdd vss  pfd_nand3  wn=2 wp=2

* Reset with delay. The first stage length sets the UP and DN overlap,
* 31 ps at fast and 48 ps at slow, inside the 30 to 50 ps window.
xrn  ua    ub    rup          vdd vss  pfd_nand2
xrd  da    db    rdn          vdd vss  pfd_nand2
xr   rup   rdn   rst0         vdd vss  pfd_nor2
xr1  rst0  rst1               vdd vss  pfd_delay  len=44n
xr2  rst1  rst2               vdd vss  pfd_delay
xr3  rst2  rst3               vdd vss  pfd_delay
xre  rst3  en    rst4         vdd vss  pfd_nand2
xr4  rst4  rstn               vdd vss  pfd_inv  wn=2 wp=2

* outputs
xus  upn  up   upb             vdd vss  pfd_split
xds  dnn  dn   dnb             vdd vss  pfd_split

* Phase test: late (UP or DN) is sampled one reset delay after the UP
* and DN overlap would end, so wide rises for an fb lag beyond about one
* reset delay. The spare stage loads fbb as the sample line loads refb.
xfd  fbb   spare              vdd vss  pfd_delay
xor  upn   dnn   late         vdd vss  pfd_nand2s
xw1  refb  w1                 vdd vss  pfd_delay  len=46n
xw2  w1    w2                 vdd vss  pfd_delay  len=46n
xw3  w2    w3                 vdd vss  pfd_delay  len=46n
xw4  w3    w4                 vdd vss  pfd_delay  len=46n
xw5  w4    w5                 vdd vss  pfd_delay  len=46n
xw6  w5    w6                 vdd vss  pfd_delay  len=46n
xw7  w6    sample             vdd vss  pfd_delay  len=46n
xwi  sample  sampleb          vdd vss  pfd_inv

* static flop, so wide holds for the whole reference cycle
Nm1n  m    sampleb  late  vss  nmos_slvt  l=20n  nfin=1
Nm1p  m    sample   late  vdd  pmos_slvt  l=20n  nfin=1
xm1   m    mb                 vdd vss  pfd_inv
xm2   mb   mf                 vdd vss  pfd_inv
Nm2n  m    sample   mf    vss  nmos_slvt  l=20n  nfin=1
Nm2p  m    sampleb  mf    vdd  pmos_slvt  l=20n  nfin=1
Ns1n  s    sample   mb    vss  nmos_slvt  l=20n  nfin=1
Ns1p  s    sampleb  mb    vdd  pmos_slvt  l=20n  nfin=1
xs1   s    wide               vdd vss  pfd_inv  wn=2 wp=2
xs2   wide sf                 vdd vss  pfd_inv
Ns2n  s    sampleb  sf    vss  nmos_slvt  l=20n  nfin=1
Ns2p  s    sample   sf    vdd  pmos_slvt  l=20n  nfin=1

.ends pfd
