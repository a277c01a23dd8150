# membrane_params.tcl  {{ generated }}
{% for name, value in parameters %}
set {{ name }} {{ value }}
{% endfor %}
