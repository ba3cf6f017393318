* mdac_ota: fully differential two-stage OTA
{%- macro mos(name, kind, d, g, s, b, size) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ kind }} w={{ size.w }}u l={{ size.l }}u ng={{ size.ng }} m={{ size.m }}
{%- endmacro %}

.subckt mdac_ota INP INN OUTP OUTN VCM IBIAS P1 P2 VDD VSS

* bias from IBIAS
{{ mos("MB1", "nmos", "IBIAS", "IBIAS", "VSS", "VSS", dev.mb1) }}
{{ mos("MB2", "nmos", "VBP", "IBIAS", "VSS", "VSS", dev.mb2) }}
{{ mos("MB3", "pmos", "VBP", "VBP", "VDD", "VDD", dev.mb3) }}

* PMOS cascode bias
{{ mos("MB7", "nmos", "VCP", "IBIAS", "VSS", "VSS", dev.mb7) }}
{{ mos("MB8", "pmos", "NB8", "VCP", "VDD", "VDD", dev.mb8) }}
{{ mos("MB9", "pmos", "VCP", "VCP", "NB8", "VDD", dev.mb9) }}

* CMFB refresh level, the gate bias of the output loads
{{ mos("MB10", "pmos", "VBL", "VBL", "VDD", "VDD", dev.mb10) }}
{{ mos("MB11", "nmos", "VBL", "IBIAS", "VSS", "VSS", dev.mb11) }}

* input pair and tail
{{ mos("M0", "pmos", "TAIL", "VBP", "VDD", "VDD", dev.m0) }}
{{ mos("M1A", "pmos", "FA", "INP", "TAIL", "TAIL", dev.m1) }}
{{ mos("M1B", "pmos", "FB", "INN", "TAIL", "TAIL", dev.m1) }}

* folding sources, set by the first-stage common-mode loop
* The A2 and B2 halves take XCM through M15, a slow low-pass, so only half of
* M3 follows the loop at its own speed, which keeps it clear of its mirror poles.
{{ mos("M3A1", "nmos", "FA", "XCM", "VSS", "VSS", dev.m3) }}
{{ mos("M3A2", "nmos", "FA", "XCML", "VSS", "VSS", dev.m3) }}
{{ mos("M3B1", "nmos", "FB", "XCM", "VSS", "VSS", dev.m3) }}
{{ mos("M3B2", "nmos", "FB", "XCML", "VSS", "VSS", dev.m3) }}
{{ mos("M15", "nmos", "XCM", "VDD", "XCML", "VSS", dev.m15) }}

* first-stage common-mode sense and its mirror to the folding sources
{{ mos("M9A", "nmos", "XS", "X1A", "VSS", "VSS", dev.m9) }}
{{ mos("M9B", "nmos", "XS", "X1B", "VSS", "VSS", dev.m9) }}
{{ mos("M10", "pmos", "XS", "XS", "VDD", "VDD", dev.m10) }}
{{ mos("M11", "pmos", "XCM", "XS", "VDD", "VDD", dev.m11) }}
{{ mos("M12", "nmos", "XCM", "XCM", "VSS", "VSS", dev.m12) }}

* boosted cascodes and top sources
{{ mos("M4A", "nmos", "X1A", "GA", "FA", "VSS", dev.m4) }}
{{ mos("M4B", "nmos", "X1B", "GB", "FB", "VSS", dev.m4) }}
{{ mos("M13A", "nmos", "GA", "FA", "VSS", "VSS", dev.m13) }}
{{ mos("M13B", "nmos", "GB", "FB", "VSS", "VSS", dev.m13) }}
{{ mos("M14A", "pmos", "GA", "VBP", "VDD", "VDD", dev.m14) }}
{{ mos("M14B", "pmos", "GB", "VBP", "VDD", "VDD", dev.m14) }}
{{ mos("M5A", "pmos", "X1A", "VCP", "PA", "VDD", dev.m5) }}
{{ mos("M5B", "pmos", "X1B", "VCP", "PB", "VDD", dev.m5) }}
{{ mos("M6A", "pmos", "PA", "VBP", "VDD", "VDD", dev.m6) }}
{{ mos("M6B", "pmos", "PB", "VBP", "VDD", "VDD", dev.m6) }}

* second stage
{{ mos("M7A", "nmos", "OUTP", "X1A", "VSS", "VSS", dev.m7) }}
{{ mos("M7B", "nmos", "OUTN", "X1B", "VSS", "VSS", dev.m7) }}
{{ mos("M8A", "pmos", "OUTP", "CMFB", "VDD", "VDD", dev.m8) }}
{{ mos("M8B", "pmos", "OUTN", "CMFB", "VDD", "VDD", dev.m8) }}

* compensation through the PMOS cascode sources
XCCA PA OUTP cap_cmim w={{ cc_side }}u l={{ cc_side }}u
XCCB PB OUTN cap_cmim w={{ cc_side }}u l={{ cc_side }}u

* first-stage outputs shorted in P1, which clears the Miller capacitors
{{ mos("MXN", "nmos", "X1A", "P1D", "X1B", "VSS", dev.x1n) }}
{{ mos("MXP", "pmos", "X1A", "P1B", "X1B", "VDD", dev.x1p) }}

* clock buffers
{{ mos("MI1N", "nmos", "P1B", "P1", "VSS", "VSS", dev.invn) }}
{{ mos("MI1P", "pmos", "P1B", "P1", "VDD", "VDD", dev.invp) }}
{{ mos("MI2N", "nmos", "P1D", "P1B", "VSS", "VSS", dev.invn) }}
{{ mos("MI2P", "pmos", "P1D", "P1B", "VDD", "VDD", dev.invp) }}
{{ mos("MI3N", "nmos", "P2B", "P2", "VSS", "VSS", dev.invn) }}
{{ mos("MI3P", "pmos", "P2B", "P2", "VDD", "VDD", dev.invp) }}
{{ mos("MI4N", "nmos", "P2D", "P2B", "VSS", "VSS", dev.invn) }}
{{ mos("MI4P", "pmos", "P2D", "P2B", "VDD", "VDD", dev.invp) }}

* switched-capacitor CMFB
XCSA CMFB OUTP cap_cmim w={{ cmfb_cc_side }}u l={{ cmfb_cc_side }}u
XCSB CMFB OUTN cap_cmim w={{ cmfb_cc_side }}u l={{ cmfb_cc_side }}u
XCRA RTA RBA cap_cmim w={{ cmfb_cs_side }}u l={{ cmfb_cs_side }}u
XCRB RTB RBB cap_cmim w={{ cmfb_cs_side }}u l={{ cmfb_cs_side }}u
{%- for side, out in (("A", "OUTP"), ("B", "OUTN")) %}
{%- for name, a, b, on, off in (("1", "RB" ~ side, "VCM", "P1D", "P1B"),
                                  ("2", "RT" ~ side, "VBL", "P1D", "P1B"),
                                  ("3", "RB" ~ side, out, "P2D", "P2B"),
                                  ("4", "RT" ~ side, "CMFB", "P2D", "P2B")) %}
{{ mos("MS" ~ side ~ name ~ "N", "nmos", a, on, b, "VSS", dev.swn) }}
{{ mos("MS" ~ side ~ name ~ "P", "pmos", a, off, b, "VDD", dev.swp) }}
{%- endfor %}
{%- endfor %}

.ends mdac_ota
