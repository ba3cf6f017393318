Ideal MDAC small-signal circuit for the settling model
* A test circuit of the settling model, never part of a block.
* The step of V_in reaches C_s through r_s at t = 0 with a {{ rise }} s ramp.
{%- if i_bias %}
* The transconductor is a hard limiter, i = min(I_bias, max(-I_bias, g_m v(x))),
* linear with slope g_m between -I_bias and +I_bias and flat outside.
{%- endif %}

vin in 0 pwl(0 0 {{ rise }} {{ v_in }})
rs in a {{ r_s }}
cs a x {{ m * c_o }}
{%- if c_pi > 0 %}
cpi x 0 {{ c_pi }}
{%- endif %}
cf x b {{ c_o }}
rf b out {{ r_f[0] }}

* OTA: transconductance into the output, r_L and C_po
{%- if i_bias %}
bgm out 0 i = min({{ i_bias }}, max({{ -i_bias }}, {{ g_m }} * v(x)))
{%- else %}
ggm out 0 x 0 {{ g_m }}
{%- endif %}
rl out 0 {{ r_l }}
{%- if c_po > 0 %}
cpo out 0 {{ c_po }}
{%- endif %}

* next stage's sampling capacitor
cnext out 0 {{ c_o }}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set wr_singlescale
{%- for value in r_f %}
alter rf = {{ value }}
tran {{ step }} {{ stop }} 0 {{ step }} uic
wrdata {{ files[loop.index0] }} v(out)
destroy all
{%- endfor %}
echo "runs = {{ r_f | length }}"
.endc
.end
