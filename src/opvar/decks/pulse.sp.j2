* opvar pulse check {{ cell }} at {{ corner }}: CLK high {{ width }} ps at a {{ slew }} ps CLK slew
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options noinit klu abstol={{ abstol }}

* SUPPLIES AND INPUTS
VVDD vdd 0 {{ vdd }}
VVSS vss 0 0
{% for pin, level in held.items() %}
V{{ pin }} {{ pin|lower }} 0 {{ level }}
{% endfor %}
V{{ clock }} {{ clock|lower }} 0 PWL({{ wave }})

* DEVICE UNDER TEST
XDUT {{ ports|map('lower')|join(' ') }} {{ cell }}
CLOAD {{ output|lower }} 0 {{ load }}

.control
tran {{ step }} {{ stop }} 0 {{ step }} uic
meas tran long_cross when v({{ output|lower }})={{ threshold }} rise=1
meas tran before find v({{ output|lower }}) at={{ before }}
meas tran peak max v({{ output|lower }}) from={{ before }} to={{ stop }}
meas tran pulse_cross when v({{ output|lower }})={{ threshold }} rise=1 td={{ before }}
.endc
.end
