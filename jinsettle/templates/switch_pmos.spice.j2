{#- PMOS switch, on while ENB is low #}
{%- macro subckt(name, p) -%}
.subckt {{ name }} A B ENB VDD
XP A ENB B VDD sg13_lv_pmos w={{ p.w }}u l={{ p.l }}u ng={{ p.ng }} m={{ p.m }}
.ends {{ name }}
{%- endmacro %}
