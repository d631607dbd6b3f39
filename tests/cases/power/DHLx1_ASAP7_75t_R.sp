* Resistor stand-in for DHLx1_ASAP7_75t_R: RLEAK across the supply, RGATE and CGATE from D to VSS,
* and an ideal store that follows D while CLK is high and regenerates to a rail while it is low.
.param rleak=1e9 rgate=1e10 cgate=1e-15 gstore=1e-3 vhalf=0.35 vrail=0.7
.subckt DHLx1_ASAP7_75t_R VSS VDD CLK D Q
RLEAK VDD VSS {rleak}
RGATE D VSS {rgate}
CGATE D VSS {cgate}
BSTORE VSS stored I = v(CLK) > {vhalf} ? {gstore}*(v(D)-v(stored)) : {gstore}*({vrail}/(1+exp(({vhalf}-v(stored))/0.02))-v(stored))
CSTORE stored VSS 1e-15
EQ Q VSS stored VSS 1
.ends
