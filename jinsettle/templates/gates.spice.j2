{#- static CMOS gates of the clock buffers and the code decoders #}
{%- macro inverter(name, n, p) -%}
.subckt {{ name }} A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w={{ n.w }}u l={{ n.l }}u ng={{ n.ng }} m={{ n.m }}
XP Y A VDD VDD sg13_lv_pmos w={{ p.w }}u l={{ p.l }}u ng={{ p.ng }} m={{ p.m }}
.ends {{ name }}
{%- endmacro %}

{%- macro nand2(name, n, p) -%}
.subckt {{ name }} A B Y VDD VSS
XNA Y A NS VSS sg13_lv_nmos w={{ n.w }}u l={{ n.l }}u ng={{ n.ng }} m={{ n.m }}
XNB NS B VSS VSS sg13_lv_nmos w={{ n.w }}u l={{ n.l }}u ng={{ n.ng }} m={{ n.m }}
XPA Y A VDD VDD sg13_lv_pmos w={{ p.w }}u l={{ p.l }}u ng={{ p.ng }} m={{ p.m }}
XPB Y B VDD VDD sg13_lv_pmos w={{ p.w }}u l={{ p.l }}u ng={{ p.ng }} m={{ p.m }}
.ends {{ name }}
{%- endmacro %}

{%- macro nor2(name, n, p) -%}
.subckt {{ name }} A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w={{ n.w }}u l={{ n.l }}u ng={{ n.ng }} m={{ n.m }}
XNB Y B VSS VSS sg13_lv_nmos w={{ n.w }}u l={{ n.l }}u ng={{ n.ng }} m={{ n.m }}
XPA PS A VDD VDD sg13_lv_pmos w={{ p.w }}u l={{ p.l }}u ng={{ p.ng }} m={{ p.m }}
XPB Y B PS VDD sg13_lv_pmos w={{ p.w }}u l={{ p.l }}u ng={{ p.ng }} m={{ p.m }}
.ends {{ name }}
{%- endmacro %}
