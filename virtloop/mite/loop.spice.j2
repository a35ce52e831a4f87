* {{ circuit.name }}, written by python -m virtloop.mite from {{ circuit.source }}, not to be edited by hand
{% for row in circuit.rows %}
* row {{ row.number }}, {{ row.output }}: Lambda [{{ row.powers | map('fraction') | join(', ') }}] over {{ row.inputs | join(' ') }}, sum {{ row.total | fraction }}, d {{ row.denominator }}, p [{{ row.counts | join(', ') }}]
{% endfor %}
.subckt {{ circuit.name }} {{ circuit.ports | join(' ') }}
{% for instance in circuit.instances %}
{% if loop.changed(instance.group) %}

* {{ instance.group }}
{% endif %}
{{ instance.name }} {{ instance.nodes | join(' ') }} {{ instance.cell }}
{% endfor %}
.ends {{ circuit.name }}
