* SUPPLIES
* the macro's own supply is vdd; the bench's reference and pin drivers run from vdd_drive,
* so i(vdd) plus the iref pin current is the macro's current
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* REFERENCE
* 1 uA mirrored from vdd_drive by a PMOS pair, as the chip's reference arrives, so the pin's
* current in power-down is bounded by the mirror and not forced
iref0 iref_diode 0 1u
xmref1 iref_diode iref_diode vdd_drive vdd_drive sg13_lv_pmos w=2u l=4u
xmref2 iref_pin iref_diode vdd_drive vdd_drive sg13_lv_pmos w=2u l=4u
viref iref_pin iref 0

* TIMER
* en rises at ten and the clock runs from then on, first rising edge 1 us later;
* kit inverters drive both pins, so their sources are inverted
ven_src en_b 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0)
xen_drive en en_b vdd_drive 0 sg13g2_inv_1
vclk_src clk_b 0 pulse({vdd} 0 {ten+1u-0.5n} 1n 1n 0.5u 1u)
xclk_drive clk clk_b vdd_drive 0 sg13g2_inv_1

* CODE PINS
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
