* tcma_stub.spice.j2 : ideal tcma stand-in with planted gain errors
* A test input for the gain bench alone; never a signed-off block.
* The stub sinks gain x I(INJ) at BIAS, where gain is the selected bias
* units over the selected injection units, times (1 + error) at the codes
* listed in the test.
.subckt tcma VDD GND INJ BIAS SELI0 SELI1 SELI2 SELI3 SELI4 SELB0 SELB1 SELB2 SELB3 SELB4
RSENSE INJ 0 1k
BUNITSI UI 0 V = {% for bit in range(5) %}{{ 2 ** bit }} * (v(SELI{{ bit }}) > v(VDD) / 2){% if not loop.last %} + {% endif %}{% endfor %}
BUNITSB UB 0 V = {% for bit in range(5) %}{{ 2 ** bit }} * (v(SELB{{ bit }}) > v(VDD) / 2){% if not loop.last %} + {% endif %}{% endfor %}
BERROR ERR 0 V = 0{% for (injection, bias), error in errors.items() %} + {{ error }} * ((abs(v(UI) - {{ injection }}) < 0.5) * (abs(v(UB) - {{ bias }}) < 0.5)){% endfor %}
BSINK BIAS 0 I = v(INJ) / 1k * v(UB) / max(v(UI), 1) * (1 + v(ERR))
.ends
