active current reading against known currents

.param vdd=1.2 valid_level=1.2 cell_valid_level=1.2 i_macro=9u i_cells=0.4u i_pin=1u

* MACRO CURRENT
* 20 uA during wake-up, i_macro from 16.5 us
vdd vdd 0 {vdd}
iload vdd 0 pwl(0 20u 16.5u 20u 16.501u {i_macro})

* REFERENCE PIN
vref_top ref_top 0 {vdd}
viref ref_top iref 0
iref_sink iref 0 {i_pin}

* KIT-CELL SEQUENCER SUPPLY
vcells vdd_cells 0 {vdd}
icells vdd_cells 0 pwl(0 2u 16.5u 2u 16.501u {i_cells})

* SEQUENCER OUTPUTS
vvalid valid 0 pwl(0 0 16u 0 16.01u {valid_level})
vcell_valid cell_valid 0 pwl(0 0 16u 0 16.01u {cell_valid_level})

.end
