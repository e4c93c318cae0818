* gain.sp : tcma gain error over all 961 codes, composed from branch solves ({{ kit }}, rendered from benches/gain.sp.j2)
* Figures: gain_error_pct, the worst |gain / ideal - 1| x 100 over all codes
* with the composition residual added, so that it can only read high;
* gain_residual_pct, that residual; the errors at gains 1/31 and 1/1;
* input_deviation_pct, the worst departure of the input current from iin
* while the port is held; port_retries and port_fallbacks of the port search.
* Parameters vdd and iin come from the sign-off configuration. The error of
* every code goes to gain_codes.txt.
*
* Method: for each count of injection units the injection port is held at
* the voltage that draws iin with one bias unit selected, and one DC sweep
* solves eight bias states: one unit, none, each branch alone, the 8 and 16
* branches together, and all 31 units. Every other code is composed from the
* branch steps over the none state. Selected bias units share node Y, so a
* selected branch loses a share of its current in proportion to the other
* selected units; that share (alpha) is fitted on the 8 and 16 pair. The
* all-selected code is composed as well and compared with its direct solve,
* and the largest difference of the run is the residual. Each select change
* costs about 25 Newton iterations, so eight states instead of 31 cut the run
* by about three quarters. benches/gain_sweep.sp.j2 solves all 961 codes and
* is the second simulation.
*
* Port search: at one injection unit the ideal current source sets the port
* in an operating point, which costs about 160 Newton iterations. A held
* injection unit carries about the same current whatever the count, so each
* later count starts one logarithmic Newton step from the last one, with the
* exponent learnt from the last two counts. The first state of the sweep
* checks the port; a port more than 0.02% of iin off takes secant steps on
* held operating points and the sweep again. A count whose search does not
* converge in eight tries falls back to the current source.

.option gmin=1e-18 rshunt=1e15 bypass=1
* rshunt: at 0 C the extracted mirror left mid nodes near-singular at gmin
* 1e-18 and most codes fell back to gmin stepping; 1e-15 S to ground on every
* node moved no figure by more than 0.01 points
* bypass: skips devices whose voltages did not move, a fifth of the run time;
* the figures moved by less than 0.0001 points on the extracted netlist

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

* bias states by sweep index: codes 1, 0, 2, 4, 8, 24, 16 and 31
VSTATE STATE 0 0
BCODE CODE 0 V = pwl(v(STATE), 0, 1, 1, 0, 2, 2, 3, 4, 4, 8, 5, 24, 6, 16, 7, 31)
{%- for bit in range(5) %}
BSELB{{ bit }} SELB{{ bit }} 0 V = v(VDD) * (floor((v(CODE) + 0.5) / {{ 2 ** bit }}) - 2 * floor((v(CODE) + 0.5) / {{ 2 ** (bit + 1) }}))
{%- endfor %}

XDUT VDD GND INJ BIAS SELI0 SELI1 SELI2 SELI3 SELI4 SELB0 SELB1 SELB2 SELB3 SELB4 tcma

.control
* only the port currents and voltage are kept, which halves the run time
save VINPUT#branch VOUTPUT#branch INJ
echo gain errors in percent, a line of bias codes and a line of errors for each injection count > gain_codes.txt
let supply = @VSUPPLY[dc]
let input = @IINPUT[dc]
* bias codes 1 to 31 and their branch bits
let codes = vector(31) + 1
{%- for bit in range(5) %}
let bit{{ bit }} = floor(codes / {{ 2 ** bit }}) - 2 * floor(codes / {{ 2 ** (bit + 1) }})
{%- endfor %}
let worst = 0
let residual = 0
let deviation = 0
let error_one_of_31 = -1
let error_one_of_one = -1
let slope = 0
let retries = 0
let fallbacks = 0
* search values, made before any analysis so that every plot sees them
let port = 0
let power = 1
let trust = 1
let retried = 0
let before = 0
let drawn = 0
let sweep = 0
let guess = 0
let found = 0
let tries = 0
let miss = 0
let previous = 0
let last = 0
let injection = 1
while injection < 32
{%- for bit in range(5) %}
  alter VSELI{{ bit }} dc = supply * (floor((injection + 0.5) / {{ 2 ** bit }}) - 2 * floor((injection + 0.5) / {{ 2 ** (bit + 1) }}))
{%- endfor %}
  if injection = 1
    * port set by the current source with one bias unit
    alter VSTATE dc = 0
    alter RLINK 1e18
    op
    let guess = v(INJ)
    alter RLINK 1e-3
    * slope of ln(port current) against port voltage, 2 mV up
    alter VHOLD dc = guess + 2e-3
    op
    let slope = ln(i(VINPUT) / input) / 2e-3
  end
  if injection > 1
    * a held port draws count^power times one unit's current, so the
    * port for this count follows from the last count's draw
    let guess = port + (ln(input / drawn) - power * ln(injection / (injection - 1))) / slope
  end
  * the first bias state checks the port; a miss takes secant steps on
  * held operating points, then the sweep again
  let found = 0
  let tries = 0
  let sweep = trust
  let retried = 0
  while tries < 8
    alter VHOLD dc = guess
    if sweep = 1
      dc VSTATE 0 7 1
      let flow = i(VINPUT)
      let drawn = flow[0]
    else
      op
      let drawn = i(VINPUT)
    end
    let tries = tries + 1
    if drawn <= 0
      break
    end
    let miss = ln(input / drawn)
    if abs(miss) < 2e-4
      if sweep = 1
        let found = 1
        break
      end
      let sweep = 1
    else
      let retries = retries + 1
      let retried = 1
      if tries > 1
        let slope = (last - miss) / (guess - previous)
      end
      let previous = guess
      let last = miss
      let guess = guess + miss / slope
      let sweep = 0
    end
  end
  if found = 0
    * port set by the current source
    let fallbacks = fallbacks + 1
    alter VSTATE dc = 0
    alter RLINK 1e18
    op
    let guess = v(INJ)
    alter RLINK 1e-3
    alter VHOLD dc = guess
    dc VSTATE 0 7 1
  end
  let out = -i(VOUTPUT)
  let flow = i(VINPUT)
  let drawn = flow[0]
  if injection > 1
    let power = (ln(drawn / before) - slope * (guess - port)) / ln(injection / (injection - 1))
  end
  let before = drawn
  let port = guess
  * a count that met the port at its first guess lets the next one sweep at once
  let trust = retried = 0
  * branch steps over the none state
  let step0 = out[0] - out[1]
  let step1 = out[2] - out[1]
  let step2 = out[3] - out[1]
  let step3 = out[4] - out[1]
  let step4 = out[6] - out[1]
  * loading share a selected unit takes from each other selected unit
  let alpha = 0
  let pair = 16 * step3 + 8 * step4
  if abs(pair) > 0
    let alpha = (out[1] + step3 + step4 - out[5]) / pair
  end
  let composed = out[1]
  let inflow = flow[1]
{%- for bit, index in ((0, 0), (1, 2), (2, 3), (3, 4), (4, 6)) %}
  let composed = composed + bit{{ bit }} * step{{ bit }} * (1 - alpha * (codes - {{ 2 ** bit }}))
  let inflow = inflow + bit{{ bit }} * (flow[{{ index }}] - flow[1])
{%- endfor %}
  let ideal = codes / injection
  let error = 100 * abs(composed / inflow / ideal - 1)
  let drift = 100 * abs(inflow / input - 1)
  let gap = 100 * abs(composed[30] / inflow[30] - out[7] / flow[7]) / ideal[30]
  if vecmax(error) > worst
    let worst = vecmax(error)
  end
  if gap > residual
    let residual = gap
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
  echo codes $&injection $&codes >> gain_codes.txt
  echo errors $&injection $&error >> gain_codes.txt
  let injection = injection + 1
end
let guarded = worst + residual
echo gain_error_pct = $&guarded
echo gain_residual_pct = $&residual
echo gain_error_1_31_pct = $&error_one_of_31
echo gain_error_1_1_pct = $&error_one_of_one
echo input_deviation_pct = $&deviation
echo port_retries = $&retries
echo port_fallbacks = $&fallbacks
rusage totiter
.endc
.end
