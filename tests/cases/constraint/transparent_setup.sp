* DLLx2 D setup, D rising, 10 / 640 ps at 0.50 V, transparent from the operating point with D low
.include "{models}"
.include "{netlist}"
.temp 25
.options klu

* SUPPLIES AND INPUTS
* CLK: low (transparent) from the operating point, the closing ramp starts at 2,000 ps (50 % at 2,400 ps)
* D: low from the operating point, its 12.5 ps ramp reaching 50 % {setup} ps before CLK's
VVDD vdd 0 0.5
VVSS vss 0 0
VCLK clk 0 PWL(0 0 2000p 0 2800p 0.5)
VD d 0 PWL(0 0 {start}p 0 {end}p 0.5)

* DEVICE UNDER TEST
XDUT vss vdd clk d q DLLx2_ASAP7_75t_R
CLOAD q 0 2.88f

.control
* event at the given setup
tran 2p 3301.5p 0 2p
meas tran stored find v(q) at={start}p
meas tran q_end find v(q) at=3301p
meas tran q_high max v(q) from={start}p to=3301p
if q_high > 0.25
meas tran delay trig v(d) val=0.25 rise=1 targ v(q) val=0.25 rise=1
end
destroy all
* reference: D reaching 50 % 1,200 ps before CLK's
alter @vd[pwl] = [ 0 0 1193.75p 0 1206.25p 0.5 ]
tran 2p 3301.5p 0 2p
meas tran reference trig v(d) val=0.25 rise=1 targ v(q) val=0.25 rise=1
destroy all
.endc
.end
