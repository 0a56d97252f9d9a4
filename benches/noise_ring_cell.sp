noise_ring_cell: one ring cell held at a point of its cycle
* ---------------------------------------------------------------------------
* noise_ring_cell.sp  ring cell noise at frozen node voltages
* ---------------------------------------------------------------------------

.param band=8 vd=0 cm=0 vin=0.35 vlatch=0.35 vout=0.35

* ---------------------------------------------------------------------------
* supplies, controls and band
* ---------------------------------------------------------------------------
vring    vdd     0  {vdd}
vfast    fst     0  {vdd/2+cm+vd/2}
vslow    slw     0  {vdd/2+cm-vd/2}
vband3   band3   0  {vdd*floor(band/8)}
vband2   band2   0  {vdd*(floor(band/4)-2*floor(band/8))}
vband1   band1   0  {vdd*(floor(band/2)-2*floor(band/4))}
vband0   band0   0  {vdd*(band-2*floor(band/2))}

* ---------------------------------------------------------------------------
* cell with its terminals held
* ---------------------------------------------------------------------------
* The output is held through an ammeter, so the cell's noise is read as a
* short-circuit current: vsense gives it as a voltage of 1 V per A.
vin      in      0  dc {vin} ac 1
vlatch   latch   0  {vlatch}
vout     held    0  {vout}
vamm     out     held  0
hsense   sense   0  vamm  1
xcell    in latch out fst slw band3 band2 band1 band0 vdd 0  ring_cell

* wire load on each net of the deck
Cwband0  band0   0  {cwire}
Cwband1  band1   0  {cwire}
Cwband2  band2   0  {cwire}
Cwband3  band3   0  {cwire}
Cwfst    fst     0  {cwire}
Cwheld   held    0  {cwire}
Cwin     in      0  {cwire}
Cwlatch  latch   0  {cwire}
Cwout    out     0  {cwire}
Cwsense  sense   0  {cwire}
Cwslw    slw     0  {cwire}
Cwvdd    vdd     0  {cwire}

.control
op
print v(out)
.endc

.end
