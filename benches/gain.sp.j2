* gain.sp : tcma gain error over all 961 codes ({{ kit }}, rendered from benches/gain.sp.j2)
* Figures: gain_error_pct, the worst |gain / ideal - 1| x 100 over all codes,
* and the errors at gains 1/31 and 1/1 for the steering study.
* Parameters vdd and iin come from the sign-off configuration.

.option gmin=1e-18

* supplies and stimulus; GND is node 0 in ngspice
VSUPPLY VDD 0 {vdd}
IINPUT VDD INJM {iin}
VINPUT INJM INJ 0
VOUTPUT BIAS 0 {{ vref }}

* code index 0 to 960: injection units 1 to 31, bias units 1 to 31
VCODE CODE 0 0
BINJECT UNITSI 0 V = floor((v(CODE) + 0.5) / 31) + 1
BBIAS UNITSB 0 V = v(CODE) - 31 * floor((v(CODE) + 0.5) / 31) + 1
{% for side in ["I", "B"] %}{% for bit in range(5) %}
BSEL{{ side }}{{ bit }} SEL{{ side }}{{ bit }} 0 V = v(VDD) * (floor((v(UNITS{{ side }}) + 0.5) / {{ 2 ** bit }}) - 2 * floor((v(UNITS{{ side }}) + 0.5) / {{ 2 ** (bit + 1) }}))
{%- endfor %}{% endfor %}

XDUT VDD GND INJ BIAS SELI0 SELI1 SELI2 SELI3 SELI4 SELB0 SELB1 SELB2 SELB3 SELB4 tcma

.control
dc VCODE 0 960 1
let gain = -i(VOUTPUT) / i(VINPUT)
let ideal = v(UNITSB) / v(UNITSI)
let error = 100 * abs(gain / ideal - 1)
let worst = vecmax(error)
echo gain_error_pct = $&worst
* gain 1/31 is code 930, gain 1/1 is code 0
let error_one_of_31 = error[930]
let error_one_of_one = error[0]
echo gain_error_1_31_pct = $&error_one_of_31
echo gain_error_1_1_pct = $&error_one_of_one
.endc
.end
