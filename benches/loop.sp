Loop gain of the regulator ldo by double injection

* SOURCES
VIN vin 0 {vdd}
VREF vref 0 0.5
IBIAS vin ibias 1u

* PROBE
* VPROBE takes the place of the 0 V source that ties VSENSE to VOUT in the other benches, so the
* operating point is the closed loop's. IPROBE injects into the VSENSE side.
VPROBE vout vsense dc 0 ac 1
IPROBE 0 vsense dc 0 ac 0

* LOAD
ILOAD vout 0 {iload}

xdut vin 0 vout vsense vref ibias ldo

.control
set num_threads=1

* VOLTAGE INJECTION
ac dec 20 0.1 1g

* CURRENT INJECTION
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 0.1 1g

* LOOP GAIN
* Middlebrook's null double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv the voltage
* ratio across the probe and Ti the ratio of the currents into its two sides.
let tv = -ac1.v(vout) / ac1.v(vsense)
let ti = -ac2.i(vprobe) / (1 + ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let magnitude = abs(loop)
let phase = 180 / pi * cph(loop)
let hz = real(ac1.frequency)
let gain_db = 20 * log10(magnitude[0])
print gain_db
let dc_phase_deg = phase[0]
print dc_phase_deg

* BRANCH
* A loop whose gain is negative at 0.1 Hz starts near +180 or -180 degrees, whichever side its
* first point falls on. We take a trace that starts above +90 degrees a whole turn down, so that
* the readings below count from -180 degrees on the branch where the loop starts.
if phase[0] > 90
  let phase = phase - 360
end

* CROSSINGS, LEAST PHASE AND GAIN MARGIN
* The phase runs on from 0.1 Hz without jumps, so a loop that is past -180 degrees at a
* crossing, by however many turns, reads a negative margin. A margin over 180 degrees, from a
* phase lead past 0 degrees at a crossing, is taken a whole turn down and reads negative too,
* which errs on the safe side.
* A loop whose phase is already at or below -180 degrees at its first crossing reads a gain
* margin of 0 dB there, not one from a later pass through -180 degrees.
let count = length(magnitude)
let index = 1
let crossings = 0
let pm_deg = 1e9
let ugf_hz = 0
let phase_min_deg = phase[0]
let at_turn = 0
let found_turn = 0
repeat $&count
  if index >= count
    break
  end
  let above = magnitude[index - 1]
  let below = magnitude[index]

  * Least phase below the first crossing
  if crossings = 0
    if below > 1
      if phase[index] < phase_min_deg
        let phase_min_deg = phase[index]
      end
    end
  end

  * Unity-gain crossing
  if (above - 1) * (below - 1) <= 0
    if above <> below
      let part = ln(above) / (ln(above) - ln(below))
      let hz_cross = exp(ln(hz[index - 1]) + part * (ln(hz[index]) - ln(hz[index - 1])))
      let phase_cross = phase[index - 1] + part * (phase[index] - phase[index - 1])
      let margin = 180 + phase_cross
      while margin > 180
        let margin = margin - 360
      end
      if crossings = 0
        let ugf_hz = hz_cross
        if phase_cross <= -180
          let at_turn = 1
          let found_turn = 1
        end
      end
      if margin < pm_deg
        let pm_deg = margin
      end
      let crossings = crossings + 1
    end
  end

  * First pass through -180 degrees
  if crossings > 0
    if found_turn = 0
      if phase[index] <= -180
        let part = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
        let at_turn = exp(ln(above) + part * (ln(below) - ln(above)))
        let found_turn = 1
      end
    end
  end
  let index = index + 1
end

* A loop without a crossing in the sweep has no margin to print.
if crossings = 0
  echo "the loop gain never crosses unity between 0.1 Hz and 1 GHz"
  quit 1
end
print pm_deg
print ugf_hz
print crossings
print phase_min_deg
if found_turn = 0
  echo "the loop has no gain margin because its phase never reaches -180 degrees above the crossing"
else
  let gain_margin_db = -20 * log10(at_turn)
  print gain_margin_db
end
.endc
.end
