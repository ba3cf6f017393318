{#- NMOS switch, on while EN is high #}
{%- macro subckt(name, n) -%}
.subckt {{ name }} A B EN VSS
XN A EN B VSS sg13_lv_nmos w={{ n.w }}u l={{ n.l }}u ng={{ n.ng }} m={{ n.m }}
.ends {{ name }}
{%- endmacro %}
