{#- bootstrapped NMOS switches that share one input: C_B holds VDD across its plates in the off phase
and lifts the gate G to the input plus VDD while EN is high #}
{%- macro driver(name, charge, low, hold, input, passing, follow, release, cascode, off, late_n, late_p, late_c, load,
                 cboot_side) -%}
.subckt {{ name }} IN G EN ENB VDD VSS
* load EN, so that the buffer's kick at the start of each edge stays within the device limits
XMEC VSS EN VSS VSS sg13_lv_nmos w={{ load.w }}u l={{ load.l }}u ng={{ load.ng }} m={{ load.m }}

* make ENL, a complement of EN that falls late, so that B stays on VSS while G takes its charge from C_B
XMLN ENL EN VSS VSS sg13_lv_nmos w={{ late_n.w }}u l={{ late_n.l }}u ng={{ late_n.ng }} m={{ late_n.m }}
XMLP ENL EN VDD VDD sg13_lv_pmos w={{ late_p.w }}u l={{ late_p.l }}u ng={{ late_p.ng }} m={{ late_p.m }}
XMLC VSS ENL VSS VSS sg13_lv_nmos w={{ late_c.w }}u l={{ late_c.l }}u ng={{ late_c.ng }} m={{ late_c.m }}

* charge C_B while EN is low: T to VDD, B to VSS
XMT T G VDD T sg13_lv_pmos w={{ charge.w }}u l={{ charge.l }}u ng={{ charge.ng }} m={{ charge.m }}
XMBA B ENB VSS VSS sg13_lv_nmos w={{ low.w }}u l={{ low.l }}u ng={{ low.ng }} m={{ low.m }}
XMBB B ENL VSS VSS sg13_lv_nmos w={{ hold.w }}u l={{ hold.l }}u ng={{ hold.ng }} m={{ hold.m }}
XCB T B cap_cmim w={{ cboot_side }}u l={{ cboot_side }}u

* lift G: MP joins G to T, then MI takes B to the input
XMP G X T T sg13_lv_pmos w={{ passing.w }}u l={{ passing.l }}u ng={{ passing.ng }} m={{ passing.m }}
XMX1 X G B VSS sg13_lv_nmos w={{ follow.w }}u l={{ follow.l }}u ng={{ follow.ng }} m={{ follow.m }}
XMX2 X EN B VSS sg13_lv_nmos w={{ follow.w }}u l={{ follow.l }}u ng={{ follow.ng }} m={{ follow.m }}
XMI B G IN VSS sg13_lv_nmos w={{ input.w }}u l={{ input.l }}u ng={{ input.ng }} m={{ input.m }}

* turn off: MXD lifts X, which opens MP once B has fallen, and G falls through the cascode MG2
XMXD X EN VDD VDD sg13_lv_pmos w={{ release.w }}u l={{ release.l }}u ng={{ release.ng }} m={{ release.m }}
XMG2 G VDD K VSS sg13_lv_nmos w={{ cascode.w }}u l={{ cascode.l }}u ng={{ cascode.ng }} m={{ cascode.m }}
XMG1 K ENB VSS VSS sg13_lv_nmos w={{ off.w }}u l={{ off.l }}u ng={{ off.ng }} m={{ off.m }}
.ends {{ name }}
{%- endmacro %}
