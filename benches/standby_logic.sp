wur power-down current after en falls: supply switch with the kit-cell sequencer and correlator

.param toff=1u code=8 addr=0 tol=0
.csparam toff={toff} supply={vdd}
.option method=gear reltol=1e-4 klu gmin=1e-15 chgtol=1e-15
.include $ROOT/benches/address_pins.inc
.include $ROOT/build/rtl/wur_logic_cells.sp

* SUPPLIES
* pin drivers and block inputs on vdd_drive, so i(vdd) is the switch's and the logic's own
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* TIMER
* en falls at toff with the clock held low, as the timer stops the clock before en falls
ven_src en_b 0 pwl(0 0 {toff} 0 {toff+1n} {vdd})
xen_drive en en_b vdd_drive 0 sg13g2_inv_1
xclk_drive clk vdd_drive vdd_drive 0 sg13g2_inv_1

* STEP CONTROL
* a breakpoint every nanosecond for 200 ns from the fall of en, where the cells reset on the
* falling rail and a free step stopped ngspice at slow
vtick tick 0 pwl(
+ 0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1
+ 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1
+ 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0 33n 1 34n 0 35n 1
+ 36n 0 37n 1 38n 0 39n 1 40n 0 41n 1 42n 0 43n 1 44n 0 45n 1 46n 0 47n 1
+ 48n 0 49n 1 50n 0 51n 1 52n 0 53n 1 54n 0 55n 1 56n 0 57n 1 58n 0 59n 1
+ 60n 0 61n 1 62n 0 63n 1 64n 0 65n 1 66n 0 67n 1 68n 0 69n 1 70n 0 71n 1
+ 72n 0 73n 1 74n 0 75n 1 76n 0 77n 1 78n 0 79n 1 80n 0 81n 1 82n 0 83n 1
+ 84n 0 85n 1 86n 0 87n 1 88n 0 89n 1 90n 0 91n 1 92n 0 93n 1 94n 0 95n 1
+ 96n 0 97n 1 98n 0 99n 1 100n 0 101n 1 102n 0 103n 1 104n 0 105n 1 106n 0 107n 1
+ 108n 0 109n 1 110n 0 111n 1 112n 0 113n 1 114n 0 115n 1 116n 0 117n 1 118n 0 119n 1
+ 120n 0 121n 1 122n 0 123n 1 124n 0 125n 1 126n 0 127n 1 128n 0 129n 1 130n 0 131n 1
+ 132n 0 133n 1 134n 0 135n 1 136n 0 137n 1 138n 0 139n 1 140n 0 141n 1 142n 0 143n 1
+ 144n 0 145n 1 146n 0 147n 1 148n 0 149n 1 150n 0 151n 1 152n 0 153n 1 154n 0 155n 1
+ 156n 0 157n 1 158n 0 159n 1 160n 0 161n 1 162n 0 163n 1 164n 0 165n 1 166n 0 167n 1
+ 168n 0 169n 1 170n 0 171n 1 172n 0 173n 1 174n 0 175n 1 176n 0 177n 1 178n 0 179n 1
+ 180n 0 181n 1 182n 0 183n 1 184n 0 185n 1 186n 0 187n 1 188n 0 189n 1 190n 0 191n 1
+ 192n 0 193n 1 194n 0 195n 1 196n 0 197n 1 198n 0 199n 1 200n 0) td={toff-1n}
rtick tick 0 1k

* CODE PINS
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}

* SWITCH AND LOGIC
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xcells vdd_seq 0 clk en_seq code0 code1 code2 code3 0
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cells

* AWAKE START
* The cells start awake from .ic (count saturated at 12, every output high), so that only their
* leakage and their reset at the fall of en are simulated.
.ic v(xcells.xsequencer_count_0.net5)=0 v(xcells.xsequencer_count_1.net5)=0
.ic v(xcells.xsequencer_count_2.net5)={vdd} v(xcells.xsequencer_count_3.net5)={vdd}
.ic v(xcells.xsequencer_en_meta.net5)={vdd} v(xcells.xbias_en.net5)={vdd}
.ic v(xcells.xrst1_n.net5)={vdd} v(xcells.xrst2_n.net5)={vdd}
.ic v(xcells.xsequencer_trim_step.net5)={vdd} v(xcells.xcomp_en.net5)={vdd}
.ic v(vdd_seq)={vdd} v(en_seq)={vdd} v(xsupply.delayed)={vdd} v(xsupply.charge)={vdd}

* BLOCK INPUTS
xload_bias_en bias_en_b bias_en vdd_drive 0 sg13g2_inv_1
xload_rst1 rst1_b rst1_n vdd_drive 0 sg13g2_inv_1
xload_rst2 rst2_b rst2_n vdd_drive 0 sg13g2_inv_1
xload_trim0 trim0_b trim0 vdd_drive 0 sg13g2_inv_1
xload_trim1 trim1_b trim1 vdd_drive 0 sg13g2_inv_1
xload_trim2 trim2_b trim2 vdd_drive 0 sg13g2_inv_1
xload_trim3 trim3_b trim3 vdd_drive 0 sg13g2_inv_1
xload_comp_en comp_en_b comp_en vdd_drive 0 sg13g2_inv_1
xload_valid valid_b valid vdd_drive 0 sg13g2_inv_1

.control
save vdd#branch vdd_seq bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid
tran 100n 101u

* AWAKE BEFORE EN FALLS
* Every figure needs the run's last point past its window, because a meas over a window that
* the run never reached can read 0 without failing.
let t_last = time[length(time) - 1]
let finished = t_last gt toff + 99.99u
let t_awake = toff - 0.5u
let valid_at = 0
meas tran valid_at find v(valid) at=$&t_awake
let awake = finished and (valid_at gt 0.5*supply)
echo "awake = $&awake"

* SUPPLY CURRENT
* Each average starts at 1 kA, which no run gives, so a failed meas prints nothing.
let t_end = toff + 100u
let t_settled = toff + 90u
let i_supply = 1e3
let i_supply_settled = 1e3
meas tran i_supply avg vdd#branch from=$&toff to=$&t_end
meas tran i_supply_settled avg vdd#branch from=$&t_settled to=$&t_end
if (abs(i_supply) lt 1) and (abs(i_supply_settled) lt 1) and finished
  let logic_na = -1e9*i_supply
  let logic_settled_na = -1e9*i_supply_settled
  echo "logic_na = $&logic_na"
  echo "logic_settled_na = $&logic_settled_na"
end

* RAIL AND OUTPUTS AFTER THE FALL
let t_check = toff + 1u
let rail = -1
meas tran rail find v(vdd_seq) at=$&t_check
if (rail gt -1) and finished
  let vdd_seq_1us_mv = 1e3*rail
  echo "vdd_seq_1us_mv = $&vdd_seq_1us_mv"
end
let highest = -1
let missing = 0
foreach output bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid
  let level = -1
  meas tran level find v($output) at=$&t_check
  if level lt -0.5
    let missing = 1
  end
  if level gt highest
    let highest = level
  end
end
if (missing eq 0) and finished
  let outputs_1us_mv = 1e3*highest
  echo "outputs_1us_mv = $&outputs_1us_mv"
end
.endc

.end
