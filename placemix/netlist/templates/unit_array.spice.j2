* {{ cell }}: {{ device }} unit array on gate {{ gate }}, {% for name, count in groups %}{{ name }} {{ count }}{{ ", " if not loop.last }}{% endfor %}, {{ dummies }} dummies
.subckt {{ cell }} {{ ports }}
{% set unit = model ~ " w=" ~ w ~ " l=" ~ l ~ " ng=1" %}
* drain gate source bulk
{% for name, count in groups %}
{% for index in range(1, count + 1) %}
XM{{ name }}_{{ index }} {{ name }} {{ gate }} {{ rail }} {{ rail }} {{ unit }}
{% endfor %}
{% endfor %}
{% for index in range(1, dummies + 1) %}
XD{{ index }} {{ rail }} {{ rail }} {{ rail }} {{ rail }} {{ unit }}
{% endfor %}
.ends {{ cell }}
