* opvar nominal {{ cell }} {{ name }} at {{ corner }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options noinit klu
.param ramp={{ points[0].ramp }} cl={{ points[0].load }}

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ vdd }}
VVSS vss 0 0
{% for source in sources %}
V{{ source.pin }} {{ source.pin|lower }} 0 {{ source.value }}
{% endfor %}

* DEVICE UNDER TEST
XDUT {{ ports|map('lower')|join(' ') }} {{ cell }}{{ (' ' ~ parameters) if parameters else '' }}
CLOAD {{ output|lower }} 0 {cl}

.control
{% for point in points %}
alterparam ramp={{ point.ramp }}
alterparam cl={{ point.load }}
reset
{% for line in point.alters %}
alter {{ line }}
{% endfor %}
tran {{ step }} {{ point.stop }} 0 {{ step }}
{% for line in point.measures %}
meas tran {{ line }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
