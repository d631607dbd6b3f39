* opvar constraint {{ cell }} {{ name }} at {{ corner }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options {{ options }}

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ vdd }}
VVSS vss 0 0
{% for pin in sources %}
V{{ pin }} {{ pin|lower }} 0 PWL({{ points[0].waves[pin] }})
{% endfor %}

* DEVICE UNDER TEST
XDUT {{ ports|map('lower')|join(' ') }} {{ cell }}
CLOAD {{ output|lower }} 0 {{ load }}

.control
{% for point in points %}
{% for pin in sources %}
alter @v{{ pin|lower }}[pwl] = [ {{ point.waves[pin] }} ]
{% endfor %}
tran {{ step }} {{ point.stop }} 0 {{ step }}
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
