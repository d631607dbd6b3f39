* opvar {{ title }} of {{ cell }} at {{ corner }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options noinit klu method={{ method }}
.param ramp={{ points[0].ramp }}
{% for node, value in nodesets %}
.nodeset v({{ node }})={{ value }}
{% endfor %}

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ vdd }}
VVSS vss 0 0
{% for source in sources %}
V{{ source.pin }} {{ source.pin|lower }} 0 {{ source.value }}
{% endfor %}
{% if grid %}
* breakpoints only, on a node of its own
VGRID grid 0 PWL(0 0
{% for time in grid %}
+ {{ time }} {{ loop.index % 2 }}
{% endfor %}
+ )
{% endif %}

* DEVICE UNDER TEST
XDUT {{ ports|map('lower')|join(' ') }} {{ cell }}
CLOAD {{ output|lower }} 0 {{ load }}

.control
{% for point in points %}
alterparam ramp={{ point.ramp }}
reset
{% for line in point.alters %}
alter {{ line }}
{% endfor %}
{{ point.analysis }}
let {{ point.prefix }}_vdd = -v(vdd)*i(vvdd)
{% for source in sources %}
let {{ point.prefix }}_{{ source.pin|lower }} = -v({{ source.pin|lower }})*i(v{{ source.pin|lower }})
{% endfor %}
let {{ point.prefix }}_total = {{ point.prefix }}_vdd{% for source in sources %} + {{ point.prefix }}_{{ source.pin|lower }}{% endfor %}

let {{ point.prefix }}_out = v({{ output|lower }})
{% for line in point.measures %}
meas tran {{ line }}
{% endfor %}
{% if point.prints %}
print {{ point.prints|join(' ') }}
{% endif %}
destroy all
{% endfor %}
.endc
.end
