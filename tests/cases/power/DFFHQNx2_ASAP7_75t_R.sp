* Resistor stand-in for DFFHQNx2_ASAP7_75t_R: RLEAK across the supply, RGATE and CGATE from D to VSS,
* an ideal master that follows D while CLK is low, a slave that follows the master while CLK is high,
* each regenerating to a rail while it holds, and QN the inverted slave.
.param rleak=1e9 rgate=1e10 cgate=1e-15 gstore=1e-3 vhalf=0.35 vrail=0.7
.subckt DFFHQNx2_ASAP7_75t_R VSS VDD CLK D QN
RLEAK VDD VSS {rleak}
RGATE D VSS {rgate}
CGATE D VSS {cgate}
BMASTER VSS master I = v(CLK) < {vhalf} ? {gstore}*(v(D)-v(master)) : {gstore}*({vrail}/(1+exp(({vhalf}-v(master))/0.02))-v(master))
CMASTER master VSS 1e-15
BSLAVE VSS slave I = v(CLK) > {vhalf} ? {gstore}*(v(master)-v(slave)) : {gstore}*({vrail}/(1+exp(({vhalf}-v(slave))/0.02))-v(slave))
CSLAVE slave VSS 1e-15
EQN QN VSS VDD slave 1
.ends
