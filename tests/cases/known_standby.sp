power-down reading against known currents

.param vdd=1.2 toff=20.3u awake_level=1.2 i_off=1u i_settled=50n i_pin=10n i_switch=30n rst1_off=0.01 trim2_off=0.003
.csparam toff={toff} supply={vdd}

* MACRO CURRENT
* 5 uA while awake, 1 uA for the first 10 us after en falls, then i_settled
vdd vdd 0 {vdd}
vswitch vdd vdd_switch 0
iswitch vdd_switch 0 {i_switch}
iload vdd 0 pwl(0 5u {toff} 5u {toff+1n} {i_off} {toff+10u} {i_off} {toff+10u+1n} {i_settled})

* REFERENCE PIN
vref_top ref_top 0 {vdd}
viref ref_top iref 0
iref_sink iref 0 {i_pin}

* SEQUENCER OUTPUTS
vvalid valid 0 pwl(0 0 {toff/4} 0 {toff/4+10n} {awake_level} {toff} {awake_level} {toff+10n} 0)
vrail vdd_seq 0 pwl(0 {vdd} {toff} {vdd} {toff+50n} 0.02)
vreset rst1_n 0 pwl(0 {vdd} {toff} {vdd} {toff+20n} {rst1_off})
vbias_en bias_en 0 0
vrst2_n rst2_n 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 pwl(0 {vdd} {toff} {vdd} {toff+20n} {trim2_off})
vtrim3 trim3 0 0
vcomp_en comp_en 0 0

.end
