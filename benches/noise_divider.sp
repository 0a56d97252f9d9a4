noise_divider: divider output driver held at its switching point
* ---------------------------------------------------------------------------
* noise_divider.sp  divider output noise at the switching point
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies and static inputs, divide by 8 under reset
* ---------------------------------------------------------------------------
vsup   vdd    0     {vdd}
vrst   rst    0     {vdd}
vclk   clk    0     0
vsel1  nsel1  0     0
vsel0  nsel0  0     {vdd}

* ---------------------------------------------------------------------------
* divider with the divider bench's load
* ---------------------------------------------------------------------------
* The divider has no operating point from the default start, so the run is
* given node sets from a short transient of this deck from uic.
xdiv   clk nsel1 nsel0 rst fb vdd 0  divider
cfb    fb     0     {2f*cscale}

* the output driver's input, held
vhfb   xdiv.q6   0  dc {vdd/2} ac 1

* wire load on each net of the deck
Cwclk    clk    0  {cwire}
Cwfb     fb     0  {cwire}
Cwnsel0  nsel0  0  {cwire}
Cwnsel1  nsel1  0  {cwire}
Cwrst    rst    0  {cwire}
Cwvdd    vdd    0  {cwire}

.control
op
print v(fb)
.endc
.end
