* opvar sigma bench: {{ cell }} {{ arc }} at {{ corner }}, sample {{ sample }}, sigma {{ sigma_nm }} nm
* The measured pin takes a straight ramp of the table slew up and one down, and the output drives a
* capacitor; the side pins sit in the state of the arc. Only the DUT's lengths vary.
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.options klu{{ (' ' ~ options) if options else '' }}
.param rr={{ points[0].rr }} rf={{ points[0].rf }} tb={{ points[0].tb }} cl={{ points[0].load }}

* SUPPLY AND INPUTS
VVDD vdd 0 {{ vdd }}
{% for source in sources %}
V{{ source.node }} {{ source.node }} 0 {{ source.value }}
{% endfor %}

{% if driver %}
* RING DRIVER
* The measured pin is driven as in the ring: INVx1 through an on switch, with an off switch on each side
.include "{{ driver.netlist }}"
Xdriver 0 vdd drive out {{ driver.inverter }}
Nonn out vdd {{ driver.pin }} 0 nmos_rvt L={{ driver.l }} NFIN={{ driver.nfin }}
Nonp out 0 {{ driver.pin }} vdd pmos_rvt L={{ driver.l }} NFIN={{ driver.nfin }}
Noutn out 0 0 0 nmos_rvt L={{ driver.l }} NFIN={{ driver.nfin }}
Noutp out vdd 0 vdd pmos_rvt L={{ driver.l }} NFIN={{ driver.nfin }}
Npinn {{ driver.pin }} 0 0 0 nmos_rvt L={{ driver.l }} NFIN={{ driver.nfin }}
Npinp {{ driver.pin }} vdd 0 vdd pmos_rvt L={{ driver.l }} NFIN={{ driver.nfin }}

{% endif %}
* DEVICE UNDER TEST
Xdut {{ dut }}
CLOAD {{ output }} 0 {cl}

.control
save {% for node in saved %}v({{ node }}) {% endfor %}

{% for point in points %}
* POINT {{ point.name }}
alterparam rr={{ point.rr }}
alterparam rf={{ point.rf }}
alterparam tb={{ point.tb }}
alterparam cl={{ point.load }}
reset
tran {{ step }} {{ point.stop }} 0 {{ step }}
{% for line in point.measures %}
meas tran {{ line }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
