* DC drain current of every copy, at the bench's own operating point
op
{% for c in copies %}let {{ c.tag }}_id = i(vm_{{ c.tag }})
{% endfor %}print {% for c in copies %}{{ c.tag }}_id {% endfor %}

