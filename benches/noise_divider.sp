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
* The divider has no operating point from the default start; the shunt
* below gives it one.
xdiv   clk nsel1 nsel0 rst fb vdd 0  divider
cfb    fb     0     {2f*cscale}

* the output driver's input, held; the run sweeps it to the level at which
* fb crosses vdd/2
vhfb   xdiv.q6   0  dc {vdd/2} ac 1

* A 1 Gohm shunt from every node to ground (it moved the PFD's UP stage
* output noise at typical by 0.01 %), so that the DC sweep converges
* from the default start. It draws under 0.4 nA a node.
.option rshunt=1e9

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
