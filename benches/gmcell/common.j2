{% macro phases(sources) -%}
* phase sources, from samsha.schedule
{% for name, spec in sources %}v{{ name }} {{ name }} 0 {{ spec }}
{% endfor %}
{%- endmacro %}

{% macro load() -%}
* the CH1 load of one half at the former ratios: CH of 5 units, three CIH of 3 units on pih1 to pih3, and Cs of 12 units
* in parts of 4, 2, 2 and 4 on pis1 to pis3, joined to CH1 in ph1 and reset to vcm in ph5; every switch
* is a tg_n4p8 of kit devices
.subckt ch1_switch a b en enb vdd vss
xn a en b vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1
xp a enb b vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
.ends

.subckt ch1_load h vcm vdd vss ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b
xch h vss cap_cmim w=8.11u l=8.11u m=5
{% for index in range(1, 4) %}xcih{{ index }} i{{ index }} vss cap_cmim w=8.11u l=8.11u m=3
xsih{{ index }} h i{{ index }} pih{{ index }} pih{{ index }}b vdd vss ch1_switch
{% endfor %}{% for index, units in [(1, 4), (2, 2), (3, 2)] %}xcs{{ index }} s{{ index }} vss cap_cmim w=8.11u l=8.11u m={{ units }}
xsis{{ index }} s{{ index }} bus pis{{ index }} pis{{ index }}b vdd vss ch1_switch
{% endfor %}xcs4 bus vss cap_cmim w=8.11u l=8.11u m=4
xsph1 bus h ph1 ph1b vdd vss ch1_switch
xsph5 bus vcm ph5 ph5b vdd vss ch1_switch
.ends
{%- endmacro %}

{% macro load_pins() -%}
ph1 ph1b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis1b pis2 pis2b pis3 pis3b
{%- endmacro %}

{% macro lines(cell) -%}
v({{ cell }}.vbn) v({{ cell }}.vbp) v({{ cell }}.vcmfb)
{%- endmacro %}
