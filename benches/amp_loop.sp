Amp loop: integrator amplifier loop gain with AOUT held at 0.3, 0.6 and 0.9 V
.include ../cells/integrator_amp.spice
.param cfb=5e-12 level=0.6

* supply, midpoint and bias current
VDD vdd 0 {vdd}
VMIDSRC vmidsrc 0 {vref/2}
RMID vmidsrc inp 15k
CMID inp 0 100p
IBSRC ib 0 {iref}
RIB ib 0 100meg
CIB ib 0 1p

XAMP vdd 0 inp ampinn aout ib integrator_amp

* feedback capacitor and the virtual ground's parasitic
CFB aout fb {cfb}
CPFB fb 0 1.5p

* AOUT loads: comparator input, sensor pin, deselected reference MIM in series with its bottom plate
CCMP aout 0 30f
CPIN aout 0 0.5p
CMIM aout 0 0.45p

* Loop broken at the amplifier's inverting input. LRETURN closes the feedback node at DC only,
* and LHOLD with VHOLD makes the amplifier a follower at DC with AOUT at the level.
* The pair's gate capacitance stays on the driven side, so it is missing from beta (about 0.1 pF of 1.5).
LRETURN fb ampinn 1G
LHOLD aout hold 1G
VHOLD hold ampinn {level-vref/2}
VINJECT inject 0 dc 0 ac 1
CINJECT inject ampinn 1

.control
set num_threads=1

* supply current at the 0.6 V level, from the source so that it reads the extracted netlist too
op
let supply_ua = -1e6*i(vdd)
echo "supply_ua = $&supply_ua"

foreach tenths 3 6 9
  let held = $tenths/10
  alterparam level = $&held
  reset
  ac dec 40 10 1G

  let loop = -v(fb)/v(ampinn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let amp_db = db(v(aout)/v(ampinn))

  * sentinels, because a failed meas leaves no vector behind
  let fc_hz = -1
  let phase_at_fc = -1e6
  let gain_at_dc = -1e6
  let loop_at_1meg = -1e6
  meas ac fc_hz when loop_db=0 fall=1
  meas ac phase_at_fc find loop_deg when loop_db=0 fall=1
  meas ac gain_at_dc find amp_db at=10
  meas ac loop_at_1meg find loop_db at=1e6
  if fc_hz < 0
    echo "Error: no loop crossover with AOUT held at 0.$tenths V"
    quit 1
  end
  if phase_at_fc < -1e5
    echo "Error: no loop phase at the crossover with AOUT held at 0.$tenths V"
    quit 1
  end
  if gain_at_dc < -1e5
    echo "Error: no amplifier gain at 10 Hz with AOUT held at 0.$tenths V"
    quit 1
  end
  if loop_at_1meg < -1e5
    echo "Error: no loop gain at 1 MHz with AOUT held at 0.$tenths V"
    quit 1
  end

  * Between the dominant pole and the crossover the loop gain falls as 1/f, so its value at 1 MHz
  * is the integrator's own unity-gain frequency in MHz, beta gm1/(2 pi Cc), which sets the ramp lag.
  * The crossover can sit well above it where the nulling zero lifts the gain (ss_cold).
  let margin = 180 + phase_at_fc
  let fc_mhz = fc_hz/1e6
  let integrator_mhz = 10^(loop_at_1meg/20)
  echo "phase_margin_deg_0p$tenths = $&margin"
  echo "crossover_mhz_0p$tenths = $&fc_mhz"
  echo "dc_gain_db_0p$tenths = $&gain_at_dc"
  echo "integrator_mhz_0p$tenths = $&integrator_mhz"
  set margin_$tenths = "$&margin"
  set gain_$tenths = "$&gain_at_dc"
  set crossover_$tenths = "$&fc_mhz"
  set integrator_$tenths = "$&integrator_mhz"
end

* least margin and gain over the three levels
let margin_least = $margin_3
let gain_least = $gain_3
if $margin_6 < margin_least
  let margin_least = $margin_6
end
if $margin_9 < margin_least
  let margin_least = $margin_9
end
if $gain_6 < gain_least
  let gain_least = $gain_6
end
if $gain_9 < gain_least
  let gain_least = $gain_9
end
echo "phase_margin_deg = $&margin_least"
echo "crossover_mhz = $crossover_6"
echo "integrator_mhz = $integrator_6"
echo "dc_gain_db = $gain_6"
echo "dc_gain_min_db = $&gain_least"
.endc
.end
