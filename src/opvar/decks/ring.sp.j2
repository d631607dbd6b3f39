* opvar reconfigurable ring: {{ ring_type }} at {{ corner }}, sample {{ sample }}, sigma {{ sigma_nm }} nm
.include {{ models }}
{% for path in netlists %}.include {{ path }}
{% endfor %}
.temp {{ temp }}
.options klu
.model startsw sw vt=0.5 vh=0 ron={{ ron }} roff={{ roff }}

* SUPPLY
Vdd vdd 0 {{ vdd }}

* ELEMENTS
{% for element in elements %}
{% if element.dut and element.probe %}X{{ element.index }}dut {{ element.dut }}
* a zero-volt source between the DUT output and the inverter input gives the load's charge
Vprobe{{ element.index }} q_{{ element.index }} qp_{{ element.index }} 0
X{{ element.index }}inv 0 vdd qp_{{ element.index }} out_{{ element.index }} INVx1_ASAP7_75t_R l0={{ element.inv[0] }} l1={{ element.inv[1] }}
{% elif element.dut %}X{{ element.index }}dut {{ element.dut }}
X{{ element.index }}inv 0 vdd q_{{ element.index }} out_{{ element.index }} INVx1_ASAP7_75t_R l0={{ element.inv[0] }} l1={{ element.inv[1] }}
{% else %}X{{ element.index }}inv 0 vdd in_{{ element.index }} out_{{ element.index }} INVx1_ASAP7_75t_R l0={{ element.inv[0] }} l1={{ element.inv[1] }}
{% endif %}
{% endfor %}

* SWITCHES
{% for switch in switches %}N{{ switch.name }}n {{ switch.source }} g{{ switch.name }} {{ switch.sink }} 0 nmos_rvt L={{ switch.lengths[0] }} NFIN={{ nfin }}
N{{ switch.name }}p {{ switch.source }} g{{ switch.name }}b {{ switch.sink }} vdd pmos_rvt L={{ switch.lengths[1] }} NFIN={{ nfin }}
Vg{{ switch.name }} g{{ switch.name }} 0 0
Vg{{ switch.name }}b g{{ switch.name }}b 0 {{ vdd }}
{% endfor %}

* START SWITCHES
* A start switch opens at its release time. Elements outside the selected ring are
* never released, so their inputs stay low and they draw no switching current.
{% for element in elements %}Sst{{ element.index }} in_{{ element.index }} 0 ctl{{ element.index }} 0 startsw
Vctl{{ element.index }} ctl{{ element.index }} 0 PULSE(1 0 {{ never }} 1e-12 1e-12 1 2)
{% endfor %}

.control
save {% for element in elements %}v(in_{{ element.index }}) {% if element.dut %}v(q_{{ element.index }}) {% endif %}v(out_{{ element.index }}) {% if element.probe %}i(vprobe{{ element.index }}) {% endif %}{% endfor %}

{% for setting in settings %}
* SETTING {{ setting.index }}
{% for name, value in setting.gates %}alter v{{ name }} dc = {{ value }}
{% endfor %}
{% for index, release in setting.releases %}alter @vctl{{ index }}[pulse] = [ 1 0 {{ release }} 1e-12 1e-12 1 2 ]
{% endfor %}
tran {{ step }} {{ stop }} 0 {{ step }} uic
{% for line in setting.measures %}{{ line }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
