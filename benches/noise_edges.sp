noise_edges: PFD output stages held at their switching points
* ---------------------------------------------------------------------------
* noise_edges.sp  PFD output noise at the switching point
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies and static inputs
* ---------------------------------------------------------------------------
vsup   vdd    0     {vdd}
ven    en     0     {vdd}
vref   ref    0     0
vfb    fb     0     0

* ---------------------------------------------------------------------------
* detector with its inputs low
* ---------------------------------------------------------------------------
xpfd   ref fb en up upb dn dnb wide vdd 0  pfd
cwide  wide   0     {1f*cscale}

* ---------------------------------------------------------------------------
* output stages held at their inputs
* ---------------------------------------------------------------------------
* Each source drives the input of the output pair that makes an edge. The
* run sweeps each to the level at which its output crosses vdd/2. The pump's
* switch gates are left off UP and DN, so the outputs carry less capacitance
* and more noise than in the loop.
vhup   xpfd.upn  0  dc {vdd/2} ac 1
vhdn   xpfd.dnn  0  dc {vdd/2} ac 1

* A 1 Gohm shunt from every node to ground (it moved the UP stage's
* output noise at typical by 0.01 %): at fast the detector's operating
* point fails without it (true gmin and source stepping fail on a thermal
* node of the split's output inverter). It draws under 0.4 nA a node.
.option rshunt=1e9

* wire load on each net of the deck
Cwdn     dn     0  {cwire}
Cwdnb    dnb    0  {cwire}
Cwen     en     0  {cwire}
Cwfb     fb     0  {cwire}
Cwref    ref    0  {cwire}
Cwup     up     0  {cwire}
Cwupb    upb    0  {cwire}
Cwvdd    vdd    0  {cwire}
Cwwide   wide   0  {cwire}

.control
op
print v(up) v(dn) v(fb)
.endc
.end
