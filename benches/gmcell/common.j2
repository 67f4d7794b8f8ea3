{% macro phases(sources) -%}
* phase sources, from samsha.schedule
{% for name, spec in sources %}v{{ name }} {{ name }} 0 {{ spec }}
{% endfor %}
{%- endmacro %}

{% macro load(suffix, h1p, h1n, vcm, supply, start) -%}
* CH1 of both halves as drawn in the shaper: the shaper without its gm-cell, at the nominal code
xload{{ suffix }} {{ h1p }} {{ h1n }} out4{{ suffix }}p out4{{ suffix }}n {{ vcm }} {{ supply }} 0 ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 {{ start }} shaper_load
* the shaper's output load on each output: a static capacitor, and a sampled one that takes the output
* in ph5 and is reset to the common mode in ph1
cstatic{{ suffix }}p out4{{ suffix }}p 0 {{ static_ff }}f
csampled{{ suffix }}p sample{{ suffix }}p 0 {{ sampled_ff }}f
stake{{ suffix }}p out4{{ suffix }}p sample{{ suffix }}p ph5 0 sampler
sreset{{ suffix }}p sample{{ suffix }}p cmref ph1 0 sampler
cstatic{{ suffix }}n out4{{ suffix }}n 0 {{ static_ff }}f
csampled{{ suffix }}n sample{{ suffix }}n 0 {{ sampled_ff }}f
stake{{ suffix }}n out4{{ suffix }}n sample{{ suffix }}n ph5 0 sampler
sreset{{ suffix }}n sample{{ suffix }}n cmref ph1 0 sampler
{%- endmacro %}

{% macro load_common(code_bits) -%}
.model sampler sw vt={vdd/2} vh=0 ron=10 roff=1e12
vcmref cmref 0 {vdd/2}

* bandwidth code
{% for bit, level in code_bits %}vcode{{ bit }} code{{ bit }} 0 {{ level }}
{% endfor %}
{%- endmacro %}

{% macro lines(cell) -%}
v({{ cell }}.vbn) v({{ cell }}.vbp) v({{ cell }}.vcmfb)
{%- endmacro %}
