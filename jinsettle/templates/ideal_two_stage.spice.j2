Ideal two-stage MDAC half circuit for the settling model
* A test circuit of the two-stage settling model, never part of a block.
* The step of V_in reaches C_s through r_s at t = 0 with a {{ rise }} s ramp.

vin in 0 pwl(0 0 {{ rise }} {{ v_in }})
rs in a {{ r_s }}
cs a sum {{ m * c_o }}
cpi sum 0 {{ c_pi }}
cf sum f {{ c_o }}
rf f out {{ r_f[0] }}

* input pair into the folding node, passed on into X1
g1 0 fold sum 0 {{ g_m1 }}
rfold fold 0 {{ 1 / g_fold }}
cfold fold 0 {{ c_fold }}
gfold 0 x1 fold 0 {{ g_fold }}

* first stage's output X1
r1 x1 0 {{ r_1 }}
c1 x1 0 {{ c_1 }}

* cascode source P, passed on into X1
rc p 0 {{ 1 / g_c }}
cp p 0 {{ c_p }}
gc 0 x1 p 0 {{ g_c }}

* second stage and its compensation
g2 out 0 x1 0 {{ g_m2 }}
r2 out 0 {{ r_2 }}
c2 out 0 {{ c_2 }}
cc out p {{ c_c }}
{%- if c_load > 0 %}

* next stage's sampling capacitor
cload out 0 {{ c_load }}
{%- endif %}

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
