* ----------------------------------------------------------------------------
* parallel_pins.inc  control pins of xdut held for parallel control
* ----------------------------------------------------------------------------
* PS, LE and RSTB high, SI and SCLK low, each through 1 kohm
vctl   ctl   0     {vdd}
rps    ctl   ps    1k
rle    ctl   le    1k
rsi    si    0     1k
rsclk  sclk  0     1k

* RSTB follows the supply to the 20th power. While an operating point is found
* by stepping the supplies up from zero, the control block is held in reset and
* released near the full supply, as the pin is at power-up, so its latches
* start from the state that RSTB leaves. At the supply it is a plain high pin.
brstb  crstb 0     v = {vdd} * pow(max(v(vdd), 0) / {vdd}, 20)
rrstb  crstb rstb  1k

* SO into a chained block's SI and its wire
xso    so    0     cparasitic  c=5f

* Newton's method from a zero start diverges on the control block's CMOS
* gates, so the operating point is found by stepping the supplies up, which
* also releases RSTB as at power-up.
.options noopiter gminsteps=0

* Magic's resistance network of the large cells' leaves holds a few nodes behind
* 1e9 to 1e13 ohm, on which the operating point and the transient fail at
* slow_cold. Every node gets 1e12 ohm to ground, 1 pS beside a port's 20 mS.
.options rshunt=1e12
