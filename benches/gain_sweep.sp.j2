* gain_sweep.sp : tcma gain error, all 961 codes solved ({{ kit }}, rendered from benches/gain_sweep.sp.j2)
* Figures: gain_error_pct, the worst |gain / ideal - 1| x 100 over all codes;
* the errors at gains 1/31 and 1/1 for the steering study; input_deviation_pct,
* the worst departure of the input current from iin while the port is held.
* Parameters vdd and iin come from the sign-off configuration.
*
* Method: for each count of injection units, the ideal current source sets the
* injection port in one operating point; the port is then held at that voltage
* while a DC sweep steps the bias units, and the gain is taken against the input
* current that flows. A swept ideal current source into this high-impedance
* port converged in about 150 Newton iterations a code, and the held port in
* about 20, for the same gain error to four digits.

.option gmin=1e-18 rshunt=1e15
* rshunt: at 0 C the extracted mirror left mid nodes near-singular at gmin
* 1e-18 and most codes fell back to gmin stepping; 1e-15 S to ground on every
* node moved no figure by more than 0.01 points at the typical corner on
* the schematic (test_gain_held_port.py), and 0.00001 points at tt, 0 C and
* 1 uA on an extracted netlist

* supplies and stimulus; GND is node 0 in ngspice
VSUPPLY VDD 0 {vdd}
IINPUT VDD INJM {iin}
* port hold, open while the current source sets the port
VHOLD HOLD 0 0
RLINK HOLD INJM 1e18
VINPUT INJM INJ 0
VOUTPUT BIAS 0 {{ vref }}

* injection selects, set by the control loop
{%- for bit in range(5) %}
VSELI{{ bit }} SELI{{ bit }} 0 0
{%- endfor %}

* bias units in Gray order of the swept index, one branch changes a step
VINDEX INDEX 0 1
{%- for bit in range(6) %}
BINDEX{{ bit }} INDEX{{ bit }} 0 V = floor((v(INDEX) + 0.5) / {{ 2 ** bit }}) - 2 * floor((v(INDEX) + 0.5) / {{ 2 ** (bit + 1) }})
{%- endfor %}
{%- for bit in range(5) %}
BGRAY{{ bit }} GRAY{{ bit }} 0 V = abs(v(INDEX{{ bit }}) - v(INDEX{{ bit + 1 }}))
BSELB{{ bit }} SELB{{ bit }} 0 V = v(VDD) * v(GRAY{{ bit }})
{%- endfor %}
BUNITSB UNITSB 0 V = {% for bit in range(5) %}{{ 2 ** bit }} * v(GRAY{{ bit }}){% if not loop.last %} + {% endif %}{% endfor %}

XDUT VDD GND INJ BIAS SELI0 SELI1 SELI2 SELI3 SELI4 SELB0 SELB1 SELB2 SELB3 SELB4 tcma

.control
echo gain errors in percent, a line of bias codes and a line of errors for each injection count > gain_codes.txt
let supply = @VSUPPLY[dc]
let input = @IINPUT[dc]
let worst = 0
let deviation = 0
let error_one_of_31 = -1
let error_one_of_one = -1
let injection = 1
while injection < 32
{%- for bit in range(5) %}
  alter VSELI{{ bit }} dc = supply * (floor((injection + 0.5) / {{ 2 ** bit }}) - 2 * floor((injection + 0.5) / {{ 2 ** (bit + 1) }}))
{%- endfor %}
  * port set by the current source
  alter RLINK 1e18
  alter VINDEX dc = 1
  op
  let held = v(INJ)
  * port held, bias units swept; index 1 is one bias unit
  alter VHOLD dc = held
  alter RLINK 1e-3
  dc VINDEX 1 31 1
  let gain = -i(VOUTPUT) / i(VINPUT)
  let error = 100 * abs(gain / (v(UNITSB) / injection) - 1)
  let drift = 100 * abs(i(VINPUT) / input - 1)
  if vecmax(error) > worst
    let worst = vecmax(error)
  end
  if vecmax(drift) > deviation
    let deviation = vecmax(drift)
  end
  if injection = 31
    let error_one_of_31 = error[0]
  end
  if injection = 1
    let error_one_of_one = error[0]
  end
  let units = v(UNITSB)
  echo codes $&injection $&units >> gain_codes.txt
  echo errors $&injection $&error >> gain_codes.txt
  let injection = injection + 1
end
echo gain_error_pct = $&worst
echo gain_error_1_31_pct = $&error_one_of_31
echo gain_error_1_1_pct = $&error_one_of_one
echo input_deviation_pct = $&deviation
.endc
.end
