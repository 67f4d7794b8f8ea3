{% macro phases(sources) -%}
* phase sources, from samsha.schedule
{% for name, spec in sources %}v{{ name }} {{ name }} 0 {{ spec }}
{% endfor %}
{%- endmacro %}

{% macro code(bits) -%}
* bandwidth code
{% for bit, level in bits %}vcode{{ bit }} code{{ bit }} 0 {{ level }}
{% endfor %}
{%- endmacro %}

{% macro dut() -%}
xdut inp inn outp outn vdd_dut 0 ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 start shaper
{%- endmacro %}

{% macro load(static_ff, sampled_ff) -%}
* output load of each output: a static capacitor, and a sampled one that takes the output in ph5 and is
* reset to the common mode in ph1, as the next stage's sampling capacitor would be
.model sampler sw vt={vdd/2} vh=0 ron=10 roff=1e12
vcmref cmref 0 {vdd/2}
{% for out in ("outp", "outn") %}cstatic_{{ out }} {{ out }} 0 {{ static_ff }}f
csampled_{{ out }} sample_{{ out }} 0 {{ sampled_ff }}f
stake_{{ out }} {{ out }} sample_{{ out }} ph5 0 sampler
sreset_{{ out }} sample_{{ out }} cmref ph1 0 sampler
{% endfor %}
{%- endmacro %}

{% macro lines() -%}
v(xdut.xgm.vbn) v(xdut.xgm.vbp) v(xdut.xgm.vcmfb)
{%- endmacro %}

{% macro network(h1, out, vcm) -%}
* one half behind the block's own phase drivers, start held low
vstart start 0 0
xn {{ h1 }} {{ out }} {{ vcm }} vdd 0 ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 start shaper_network
{%- endmacro %}
