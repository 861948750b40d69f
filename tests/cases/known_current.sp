active current reading against known currents

.param vdd=1.2 valid_level=1.2 i_macro=9u i_switch=0.4u i_pin=1u

* MACRO CURRENT
* 20 uA during wake-up, i_macro from 16.5 us, and the switch's own i_switch throughout
vdd vdd 0 {vdd}
iload vdd 0 pwl(0 20u 16.5u 20u 16.501u {i_macro})
vswitch vdd vdd_switch 0
iswitch vdd_switch 0 {i_switch}

* REFERENCE PIN
vref_top ref_top 0 {vdd}
viref ref_top iref 0
iref_sink iref 0 {i_pin}

* SEQUENCER OUTPUT
vvalid valid 0 pwl(0 0 16u 0 16.01u {valid_level})

.end
