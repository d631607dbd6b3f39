* opvar {{ family }} bench: {{ cell }} at {{ corner }}, sample {{ sample }}, sigma {{ sigma_nm }} nm
.include "{{ models }}"
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.temp {{ temp }}
.options klu

* SUPPLY
VVDD vdd 0 {{ vdd }}

* CLOCK DRIVER
Vdrive drive 0 {{ drive }}
Xdriver 0 vdd drive clk {{ inverter }}

* INPUTS
{% for source in sources %}
V{{ source.node }} {{ source.node }} 0 {{ source.value }}
{% endfor %}

* DEVICE UNDER TEST
Xdut {{ dut }}

* LOAD
* The load inputs hang on {{ output | upper }} through a zero-volt source, whose current gives their charge.
Vload {{ output }} load 0
{% for index in range(loads) %}
Xload{{ index }} 0 vdd load open{{ index }} {{ inverter }}
{% endfor %}

.control
save v(clk) v({{ output }}) i(vload)
tran {{ step }} {{ stop }} 0 {{ step }} uic
{% for line in measures %}
meas tran {{ line }}
{% endfor %}
.endc
.end
