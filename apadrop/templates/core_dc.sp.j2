* dldo_core VREG current against VREG at {{ corner }}, VIN {{ vin }} V, one bit on at a time
* netlist sha1 {{ netlist_id }}
{{ header }}
.include {{ include }}

vin vin 0 {{ vin }}
vss vss 0 0
vreg vreg 0 {{ vin }}
ven en 0 0
vboost boost_en 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
xcore vin vreg vss {{ bits | join(" ") }} en trim0 trim1 trim2 trim3 freg fdiv boost_en fboost dldo_core

* Turn on the bit that select names, none at 0, so that one nested sweep holds every column
* The nested sweep starts each column from the last solution, where separate sweeps each needed gmin stepping.
vselect select 0 0
{% for bit in bits %}b{{ bit }} {{ bit }} 0 v={v(select) > {{ loop.index - 0.5 }} && v(select) < {{ loop.index + 0.5 }} ? {{ vin }} : 0}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
dc vreg {{ "%.4f" | format(low) }} {{ "%.4f" | format(vin) }} {{ "%.4f" | format(step) }} vselect 0 {{ bits | length }} 1
let current_ua = i(vreg) * 1e6
wrdata sweeps.dat current_ua
quit
.endc
.end
