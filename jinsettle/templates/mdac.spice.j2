* mdac: gain-4 flip-around MDAC, fully differential
{%- import "switch_tg.spice.j2" as tg %}
{%- import "switch_nmos.spice.j2" as nsw %}
{%- import "switch_pmos.spice.j2" as psw %}
{%- import "switch_boot.spice.j2" as boot %}
{%- import "gates.spice.j2" as gates %}
{%- if input_switch == "bootstrapped" %}

{{ boot.driver("mdac_boot", dev.bootcharge, dev.bootlow, dev.boothold, dev.bootin, dev.bootpass,
               dev.bootfollow, dev.bootrelease, dev.bootcascode, dev.bootoff, dev.bootlaten, dev.bootlatep, dev.bootlatecap, dev.bootload,
               cboot_side) }}
{{ nsw.subckt("mdac_sw_in", dev.inb) }}
{{ gates.inverter("mdac_buf_p1", dev.bootbufn, dev.bootbufp) }}
{%- else %}

{{ tg.subckt("mdac_sw_in", dev.inn, dev.inp) }}
{{ gates.inverter("mdac_buf_p1", dev.bufn, dev.bufp) }}
{%- endif %}
{%- macro lift(name, side) -%}
{{ boot.driver(name, dev.liftcharge, dev.liftlow, dev.lifthold, dev.liftin, dev.liftpass,
               dev.liftfollow, dev.liftrelease, dev.liftcascode, dev.liftoff, dev.liftlaten, dev.liftlatep, dev.liftlatecap, dev.liftload,
               side) }}
{%- endmacro %}
{%- if vcm_switch == "boosted" or short_switch == "boosted" %}
{{ lift("mdac_lift", clift_side) }}
{%- endif %}
{%- if feedback_switch == "bootstrapped" %}
{{ lift("mdac_lift_fb", clift_fb_side) }}
{{ nsw.subckt("mdac_sw_fb", dev.fbb) }}
{%- else %}
{{ tg.subckt("mdac_sw_fb", dev.fbn, dev.fbp) }}
{%- endif %}
{%- if vcm_switch == "boosted" %}
{{ nsw.subckt("mdac_sw_cm", dev.cmb) }}
{{ gates.inverter("mdac_inv_cm", dev.cmdrn, dev.cmdrp) }}
{%- else %}
{{ tg.subckt("mdac_sw_cm", dev.cmn, dev.cmp) }}
{%- endif %}
{%- if short_switch == "boosted" %}
{{ nsw.subckt("mdac_sw_short", dev.shb) }}
{%- else %}
{{ tg.subckt("mdac_sw_short", dev.shn, dev.shp) }}
{%- endif %}
{{ nsw.subckt("mdac_sw_top", dev.top) }}
{{ nsw.subckt("mdac_sw_refn", dev.refn) }}
{{ psw.subckt("mdac_sw_refp", dev.refp) }}
{{ gates.inverter("mdac_buf", dev.bufn, dev.bufp) }}
{{ gates.inverter("mdac_buf_p2", dev.bufp2n, dev.bufp2p) }}
{{ gates.inverter("mdac_inv", dev.logn, dev.logp) }}
{{ gates.nand2("mdac_nand2", dev.logn, dev.logp) }}
{{ gates.nor2("mdac_nor2", dev.logn, dev.logp) }}

{%- macro cm_gate(unit) -%}
{{ "GCM%d VSS" % unit if vcm_switch == "boosted" else "CMD%d CMB%d VDD VSS" % (unit, unit) }}
{%- endmacro %}

.subckt mdac {{ ports }}

* OTA, with SP on the input that OUTP inverts
XOTA SN SP OUTP OUTN VCM IBIAS P1 P2 VDD VSS mdac_ota

* capacitor array
XCAPS SP SN CFP CFN CS0P CS1P CS2P CS0N CS1N CS2N VSS mdac_caps

* clock buffers: B is the complement, D the buffered phase
* The P1 buffer is sized for the input switches, and the P2 buffer is small,
* so that its edges kick the feedback switches' boosting circuits within the device limits.
{%- for phase, last in (("P1", "mdac_buf_p1"), ("P1E", "mdac_buf"), ("P2", "mdac_buf_p2")) %}
XB{{ phase }} {{ phase }} {{ phase }}B VDD VSS mdac_buf
XD{{ phase }} {{ phase }}B {{ phase }}D VDD VSS {{ last }}
{%- endfor %}

* sampling: every bottom plate to its input in P1, summing nodes to VCMI until P1E falls
{%- for side, input in (("P", "INP"), ("N", "INN")) %}
{%- if input_switch == "bootstrapped" %}
XBOOT{{ side }} {{ input }} G{{ side }} P1D P1B VDD VSS mdac_boot
{%- endif %}
{%- for plate in ("CF", "CS0", "CS1", "CS2") %}
{%- if input_switch == "bootstrapped" %}
XIN{{ plate }}{{ side }} {{ input }} {{ plate }}{{ side }} G{{ side }} VSS mdac_sw_in
{%- else %}
XIN{{ plate }}{{ side }} {{ input }} {{ plate }}{{ side }} P1D P1B VDD VSS mdac_sw_in
{%- endif %}
{%- endfor %}
XTOP{{ side }} S{{ side }} VCMI P1ED VSS mdac_sw_top
{%- endfor %}

* outputs shorted in P1, C_f on the output in P2
{%- if short_switch == "boosted" %}
XLIFTSH VCM GSH P1D P1B VDD VSS mdac_lift
XSHORT OUTP OUTN GSH VSS mdac_sw_short
{%- else %}
XSHORT OUTP OUTN P1D P1B VDD VSS mdac_sw_short
{%- endif %}
{%- for side in ("P", "N") %}
{%- if feedback_switch == "bootstrapped" %}
XLIFTFB{{ side }} OUT{{ side }} GFB{{ side }} P2D P2B VDD VSS mdac_lift_fb
XFB{{ side }} CF{{ side }} OUT{{ side }} GFB{{ side }} VSS mdac_sw_fb
{%- else %}
XFB{{ side }} CF{{ side }} OUT{{ side }} P2D P2B VDD VSS mdac_sw_fb
{%- endif %}
{%- endfor %}

* code decoders: UP, DN or neither on each unit, only in P2
{%- for unit in range(3) %}
XUPB{{ unit }} P2D UP{{ unit }} UPB{{ unit }} VDD VSS mdac_nand2
XUPD{{ unit }} UPB{{ unit }} UPD{{ unit }} VDD VSS mdac_inv
XDNB{{ unit }} P2D DN{{ unit }} DNB{{ unit }} VDD VSS mdac_nand2
XDND{{ unit }} DNB{{ unit }} DND{{ unit }} VDD VSS mdac_inv
XMID{{ unit }} UP{{ unit }} DN{{ unit }} MID{{ unit }} VDD VSS mdac_nor2
XCMB{{ unit }} P2D MID{{ unit }} CMB{{ unit }} VDD VSS mdac_nand2
XCMD{{ unit }} CMB{{ unit }} CMD{{ unit }} VDD VSS {{ "mdac_inv_cm" if vcm_switch == "boosted" else "mdac_inv" }}
{%- endfor %}

* reference switches: UP takes the P side to VREFP and the N side to VREFN
{%- for unit in range(3) %}
{%- if vcm_switch == "boosted" %}
XLIFTCM{{ unit }} VCM GCM{{ unit }} CMD{{ unit }} CMB{{ unit }} VDD VSS mdac_lift
{%- endif %}
XRUP{{ unit }}P CS{{ unit }}P VREFP UPB{{ unit }} VDD mdac_sw_refp
XRDN{{ unit }}P CS{{ unit }}P VREFN DND{{ unit }} VSS mdac_sw_refn
XRCM{{ unit }}P CS{{ unit }}P VCM {{ cm_gate(unit) }} mdac_sw_cm
XRUP{{ unit }}N CS{{ unit }}N VREFN UPD{{ unit }} VSS mdac_sw_refn
XRDN{{ unit }}N CS{{ unit }}N VREFP DNB{{ unit }} VDD mdac_sw_refp
XRCM{{ unit }}N CS{{ unit }}N VCM {{ cm_gate(unit) }} mdac_sw_cm
{%- endfor %}

.ends mdac
