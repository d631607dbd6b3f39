* opvar constraint {{ cell }} {{ name }} at {{ corner }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options noinit klu

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ vdd }}
VVSS vss 0 0
VCLK clk 0 PWL({{ points[0].clk }})
VD d 0 PWL({{ points[0].d }})

* DEVICE UNDER TEST
XDUT {{ ports|map('lower')|join(' ') }} {{ cell }}
CLOAD {{ output|lower }} 0 {{ load }}

.control
{% for point in points %}
alter @vclk[pwl] = [ {{ point.clk }} ]
alter @vd[pwl] = [ {{ point.d }} ]
tran {{ step }} {{ point.stop }} 0 {{ step }} uic
{% for line in point.measures %}
meas tran {{ line }}
{% endfor %}
{% for test, line in point.conditional %}
if {{ test }}
meas tran {{ line }}
end
{% endfor %}
destroy all
{% endfor %}
.endc
.end
