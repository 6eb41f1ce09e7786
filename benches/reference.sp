* ---------------------------------------------------------------------------
* reference.sp    device voltages with the reference low or late
* ---------------------------------------------------------------------------

.param vdd=2.5 vdd_logic=1.2
.include ../cells/deserfront.spice
.include fixture.spice
.include static_code.spice

IPH    PDK PDJ dc 0

* terminals of every npn13G2 and thin-oxide device
.include stress_saves.spice
.include hbt_saves.spice
.save v(vccs) v(vddls) v(gains) v(d5s)

.control
set gain = high
foreach mode 1 0
  if $mode = 0
    set gain = low
    alterparam gain=0
    reset
  end

  foreach light 0 100u
    set state = dark
    if $light <> 0
      set state = light
    end
    alter IPH dc=$light

    * reference held, swept down from its 100 uA point, 1 uA apart
    dc IREFS 100u 0 -1u
    write reference_held_{$state}_{$gain}.raw
    let vcc_level = v(vccs)[0]
    let vddl_level = v(vddls)[0]
    let gain_level = v(gains)[0]
    let d5_level = v(d5s)[0]

    * power-up with the reference late: supplies and pins from 0 in
    * 100 ns, IREF at 0 until 300 ns and then ramped to 100 uA by 2.3 us
    alter @vcc[pwl] = [ 0 0 100n $&vcc_level ]
    alter @vpds[pwl] = [ 0 0 100n $&vcc_level ]
    alter @vddl[pwl] = [ 0 0 100n $&vddl_level ]
    alter @vgains[pwl] = [ 0 0 100n $&gain_level ]
    alter @vd5s[pwl] = [ 0 0 100n $&d5_level ]
    alter @irefs[pwl] = [ 0 0 300n 0 2.3u 100u ]
    alter VCC dc=0
    alter VPDS dc=0
    alter VDDL dc=0
    alter VGAINS dc=0
    alter VD5S dc=0
    alter IREFS dc=0
    tran 1n 3.3u 0 5n
    write reference_powerup_{$state}_{$gain}.raw

    * back to the netlist's sources for the next state
    reset
  end
end
.endc
.end
