* mdac_caps: unit capacitor array of the MDAC, both sides
.subckt mdac_caps {{ ports }}

* active units, top plate on the summing node
{%- for top, bottom in active %}
X{{ bottom }} {{ top }} {{ bottom }} cap_cmim w={{ side }}u l={{ side }}u
{%- endfor %}

* dummy units, both plates on VSS
{%- for index in range(dummies) %}
XD{{ index + 1 }} VSS VSS cap_cmim w={{ side }}u l={{ side }}u
{%- endfor %}
.ends
