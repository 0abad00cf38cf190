* operating point of the bench, read before its AC runs
op
{% for name, expression in reads %}let {{ name }} = {{ expression }}
{% endfor %}print{% for name, expression in reads %} {{ name }}{% endfor %}

