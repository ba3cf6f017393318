{#- transmission gate: NMOS gate EN, PMOS gate ENB #}
{%- macro subckt(name, n, p) -%}
.subckt {{ name }} A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w={{ n.w }}u l={{ n.l }}u ng={{ n.ng }} m={{ n.m }}
XP A ENB B VDD sg13_lv_pmos w={{ p.w }}u l={{ p.l }}u ng={{ p.ng }} m={{ p.m }}
.ends {{ name }}
{%- endmacro %}
