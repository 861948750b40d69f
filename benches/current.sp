wur active supply current of the analog blocks and the reference, awake without carrier

.param ten=2u code=8 addr=0 tol=0
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/ip/wur_analog.sp

* RECEIVER
* d_cosim view on the switched rail, whose kit buffers stand in for the output stage only. The
* switch is fed through vswitch and left out here, because the logicrail run measures it with
* the kit cells clocked on its rail.
rrf rf_in 0 50
vswitch vdd vdd_switch 0
xsupply vdd_switch 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 dout
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cosim
xrx vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog
cload dout 0 5f

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xrx.xamp.st1 xrx.xamp.st2 xrx.xamp.str1 xrx.xamp.str2 vdd 0 wur_fgamp_wells

.control
set xtrtol=7
save vdd#branch vswitch#branch viref#branch valid
tran 10n 25u

* SUPPLY CURRENT
* Each average starts at 1 kA, which no run gives, so a failed meas or a run that stopped early
* prints nothing.
let valid_at = 0
let i_supply = 1e3
let i_switch = 1e3
let i_ref = 1e3
meas tran valid_at find v(valid) at=16.5u
meas tran i_supply avg vdd#branch from=16.9u to=24.9u
meas tran i_switch avg vswitch#branch from=16.9u to=24.9u
meas tran i_ref avg viref#branch from=16.9u to=24.9u
let t_last = time[length(time) - 1]
let measured = (abs(i_supply) lt 1) and (abs(i_switch) lt 1) and (abs(i_ref) lt 1) and (t_last ge 24.9u)
if measured and (valid_at gt 0.5)
  let analog_ua = 1e6*(i_ref - i_supply - i_switch)
  echo "analog_ua = $&analog_ua"
end
.endc

.end
