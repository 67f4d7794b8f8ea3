Title bench with one value
.param cs={{ cs }}
{% if staircase %}* staircase
{% endif %}.end
