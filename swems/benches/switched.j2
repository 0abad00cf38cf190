{# a kit transistor with its stand-in gate source and drain share #}
{% macro device(name, drain, gate, source, body, part) -%}
{% set sensed = part.share is not none or part.gain is not none -%}
{% if part.gate is not none %}vgs_{{ name }} gate_{{ name }} {{ gate }} dc {{ part.gate }}
{% endif %}{% if sensed %}vi_{{ name }} {{ drain }} dt_{{ name }} 0
{% if part.share is not none %}{{ share_lines(part, name, drain, gate, source, body) }}
{% else %}f_{{ name }} {{ drain }} {{ source }} vi_{{ name }} {{ part.gain }}
{% endif %}{% endif %}x_{{ name }} {{ ("dt_" ~ name) if sensed else drain }} {{ ("gate_" ~ name) if part.gate is not none else gate }} {{ source }} {{ body }} sky130_fd_pr__{{ part.flavour }} w={{ '%.10g' % part.w }} l={{ '%.10g' % part.l }}
{%- endmacro %}
