* tcma_stub.spice.j2 : ideal tcma stand-in with planted gain errors
* A test input for the gain benches alone; never a signed-off block.
* The port draws the selected injection units times a smooth rising current
* of v(INJ), 1 uA a unit at 0.5 V, or with port = "resistor" 1 mA/V whatever
* the count, which defeats the gain bench's port search. The stub sinks gain
* x that current at BIAS. Each selected bias branch adds its units, less
* loading x its units x the other selected units, times (1 + error) where
* errors lists the branch by injection units and branch units. code_errors
* scales whole codes, by injection units and bias units, a fault that no
* branch explains.
.subckt tcma VDD GND INJ BIAS SELI0 SELI1 SELI2 SELI3 SELI4 SELB0 SELB1 SELB2 SELB3 SELB4
BUNITSI UI 0 V = {% for bit in range(5) %}{{ 2 ** bit }} * (v(SELI{{ bit }}) > v(VDD) / 2){% if not loop.last %} + {% endif %}{% endfor %}
BUNITSB UB 0 V = {% for bit in range(5) %}{{ 2 ** bit }} * (v(SELB{{ bit }}) > v(VDD) / 2){% if not loop.last %} + {% endif %}{% endfor %}
{%- if port == "resistor" %}
BINPUT INJ 0 I = v(INJ) / 1k
BFLOW FLOW 0 V = v(INJ) / 1k
{%- else %}
BINPUT INJ 0 I = max(v(UI), 1) * 0.5e-6 * ((v(INJ) / 0.5) ^ 3 + v(INJ) / 0.5)
BFLOW FLOW 0 V = max(v(UI), 1) * 0.5e-6 * ((v(INJ) / 0.5) ^ 3 + v(INJ) / 0.5)
{%- endif %}
BLOAD LOAD 0 V = {% for bit in range(5) %}{{ 2 ** bit }} * (v(SELB{{ bit }}) > v(VDD) / 2) * (1 - {{ loading }} * (v(UB) - {{ 2 ** bit }})) * (1{% for (injection, units), error in errors.items() %}{% if units == 2 ** bit %} + {{ error }} * (abs(v(UI) - {{ injection }}) < 0.5){% endif %}{% endfor %}){% if not loop.last %} + {% endif %}{% endfor %}
BERROR ERR 0 V = 0{% for (injection, bias), error in code_errors.items() %} + {{ error }} * ((abs(v(UI) - {{ injection }}) < 0.5) * (abs(v(UB) - {{ bias }}) < 0.5)){% endfor %}
BSINK BIAS 0 I = v(FLOW) * v(LOAD) / max(v(UI), 1) * (1 + v(ERR))
.ends
