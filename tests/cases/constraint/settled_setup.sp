* DFFHQNx2 D setup, D rising, 640 / 640 ps at 0.50 V, from the operating point with D settled low
.include "{models}"
.include "{netlist}"
.temp 25
.options klu

* SUPPLIES AND INPUTS
* CLK: an earlier pulse from 400 ps stores 0, the measured ramp starts at 4,801 ps (50 % at 5,201 ps)
* D: low from the operating point, its 800 ps ramp reaching 50 % {setup} ps before CLK's
VVDD vdd 0 0.5
VVSS vss 0 0
VCLK clk 0 PWL(0 0 401p 0 1201p 0.5 1601p 0.5 2401p 0 4801p 0 5601p 0.5)
VD d 0 PWL(0 0 {start}p 0 {end}p 0.5)

* DEVICE UNDER TEST
XDUT vss vdd clk d qn DFFHQNx2_ASAP7_75t_R
CLOAD qn 0 2.88f

.control
* event at the written setup
tran 2p 6601.5p 0 2p
meas tran stored find v(qn) at=4801p
meas tran qn_end find v(qn) at=6601p
meas tran qn_low min v(qn) from=4801p to=6601p
if qn_low < 0.25
meas tran delay trig v(clk) val=0.25 rise=2 targ v(qn) val=0.25 fall=1
end
destroy all
* reference: D ramp ending 800 ps before the CLK ramp starts
alter @vd[pwl] = [ 0 0 3201p 0 4001p 0.5 ]
tran 2p 6601.5p 0 2p
meas tran reference trig v(clk) val=0.25 rise=2 targ v(qn) val=0.25 fall=1
destroy all
.endc
.end
