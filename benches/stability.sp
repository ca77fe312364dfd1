Stability: integrator loop gain on each branch with AOUT held at 0.3, 0.6 and 0.9 V
.include ../cells/capfreq_blocks.spice
.include ../cells/capfreq.spice
.include loop_fixture.sp

* Loop broken between INN and the amplifier's input by a voltage and a current injection, each
* in its own run (Middlebrook's double injection). INN keeps the mux, the sensors and the wire
* load, and the amplifier's gate keeps its own capacitance, so neither leaves the loop.
* LHOLD with VHOLD makes the amplifier a follower at DC with AOUT at the level.
.param vac=1 iac=0
VINJECT ampinn inn dc 0 ac {vac}
IINJECT vss ampinn dc 0 ac {iac}
LHOLD aout hold 1G
VHOLD hold ampinn {level-0.6}

.control
set num_threads=1
set wr_singlescale

* T from the voltage ratio Tv = -v(inn)/v(ampinn) and the current ratio Ti = -iy/ix, where
* iy = -i(vinject) returns from the INN side and ix = 1 + iy enters the amplifier's gate:
* 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)

* each branch selected in turn (0 sensor A, 1 sensor B, 2 R1, 3 R2), unselected sensors at 10 pF
foreach branch 0 1 2 3
  foreach level 0.3 0.6 0.9
    alterparam branch=$branch
    alterparam level=$level
    alterparam vac=1
    alterparam iac=0
    reset
    ac dec 40 1k 10G
    let tv = -v(inn)/v(ampinn)
    set voltage_run = $curplot
    alterparam vac=0
    alterparam iac=1
    reset
    ac dec 40 1k 10G
    let returned = -i(vinject)
    let ti = -returned/(1 + returned)
    let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    wrdata stability_{$branch}_{$level}.txt loop_db loop_deg
  end
end
alterparam branch=0

* more capacitance from CSP (AOUT) to VSS than the fixture's 0.5 pF
foreach picofarads 1 1.5 2 3 4 6 10
  foreach level 0.3 0.6 0.9
    alterparam cpinp={$picofarads}p
    alterparam level=$level
    alterparam vac=1
    alterparam iac=0
    reset
    ac dec 40 1k 10G
    let tv = -v(inn)/v(ampinn)
    set voltage_run = $curplot
    alterparam vac=0
    alterparam iac=1
    reset
    ac dec 40 1k 10G
    let returned = -i(vinject)
    let ti = -returned/(1 + returned)
    let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    wrdata stability_csp_{$picofarads}p_{$level}.txt loop_db loop_deg
  end
end
alterparam cpinp=0.5p

* more capacitance from the unselected sensor's pin (CSNB) to VSS
foreach picofarads 1 1.5 2 3 4 6 10
  foreach level 0.3 0.6 0.9
    alterparam cpinnb={$picofarads}p
    alterparam level=$level
    alterparam vac=1
    alterparam iac=0
    reset
    ac dec 40 1k 10G
    let tv = -v(inn)/v(ampinn)
    set voltage_run = $curplot
    alterparam vac=0
    alterparam iac=1
    reset
    ac dec 40 1k 10G
    let returned = -i(vinject)
    let ti = -returned/(1 + returned)
    let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    wrdata stability_pinb_{$picofarads}p_{$level}.txt loop_db loop_deg
  end
end
.endc
.end
