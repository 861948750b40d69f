wur active supply current, awake without carrier

.param ten=2u code=8 addr=0 tol=0
.option method=gear reltol=1e-4 klu
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/address_pins.inc
.include $ROOT/build/rtl/wur_logic_cells.sp
.include $ROOT/ip/wur_analog.sp

* RECEIVER
* d_cosim view on the switched rail; its kit buffers stand in for the output stage only
rrf rf_in 0 50
xsupply vdd 0 en vdd_seq en_seq wur_seqsupply
xseq vdd_seq 0 clk en_seq code0 code1 code2 code3 dout
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 comp_en valid match wur_logic_cosim
xrx vdd 0 rf_in iref bias_en rst1_n rst2_n trim0 trim1 trim2 trim3 clk comp_en dout wur_analog
cload dout 0 5f

* WELL JUNCTIONS
* an estimate from the drawn wells (ddnwpsub at zero bias), which neither PSP nor the extraction gives
.include $ROOT/build/layout/wur_fgamp_wells.inc
xwells xrx.xamp.st1 xrx.xamp.st2 xrx.xamp.str1 xrx.xamp.str2 vdd 0 wur_fgamp_wells

* CLOCKED SEQUENCER
* The kit cells sit on an ideal supply of their own, because clocked on a solved rail they stop
* ngspice with a NaN node; their share of the header's drop is therefore missing. A clock pin
* shared with the comparator stopped it too, so they take their own clock inverter.
vcells vdd_cells 0 {vdd}
xcell_clock cell_clk clk_b vdd_drive 0 sg13g2_inv_1
xcells vdd_cells 0 cell_clk en_seq code0 code1 code2 code3 0
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15 tol0 tol1
+ cell_bias_en cell_rst1_n cell_rst2_n cell_trim0 cell_trim1 cell_trim2 cell_trim3 cell_comp_en cell_valid cell_match
+ wur_logic_cells
xdummy_bias_en dummy_bias_en cell_bias_en vdd_drive 0 sg13g2_inv_1
xdummy_rst1 dummy_rst1 cell_rst1_n vdd_drive 0 sg13g2_inv_1
xdummy_rst2 dummy_rst2 cell_rst2_n vdd_drive 0 sg13g2_inv_1
xdummy_trim0 dummy_trim0 cell_trim0 vdd_drive 0 sg13g2_inv_1
xdummy_trim1 dummy_trim1 cell_trim1 vdd_drive 0 sg13g2_inv_1
xdummy_trim2 dummy_trim2 cell_trim2 vdd_drive 0 sg13g2_inv_1
xdummy_trim3 dummy_trim3 cell_trim3 vdd_drive 0 sg13g2_inv_1
xdummy_comp_en dummy_comp_en cell_comp_en vdd_drive 0 sg13g2_inv_1
xdummy_valid dummy_valid cell_valid vdd_drive 0 sg13g2_inv_1

.control
set xtrtol=7
save vdd#branch viref#branch vcells#branch valid cell_valid
tran 10n 25u 0 1n     ; 1 ns step: at 10 ns a kit-cell clock edge gives a NaN node

* SUPPLY CURRENT
* Each average starts at 1 kA, which no run gives, so a failed meas or a run that stopped early
* prints nothing.
let valid_at = 0
let cell_valid_at = 0
let i_supply = 1e3
let i_ref = 1e3
let i_cells = 1e3
meas tran valid_at find v(valid) at=16.5u
meas tran cell_valid_at find v(cell_valid) at=16.5u
meas tran i_supply avg vdd#branch from=16.9u to=24.9u
meas tran i_ref avg viref#branch from=16.9u to=24.9u
meas tran i_cells avg vcells#branch from=16.9u to=24.9u
let t_last = time[length(time) - 1]
let measured = (abs(i_supply) lt 1) and (abs(i_ref) lt 1) and (abs(i_cells) lt 1) and (t_last ge 24.9u)
let awake = (valid_at gt 0.5) and (cell_valid_at gt 0.5)
if measured and awake
  let active_ua = 1e6*(i_ref - i_supply - i_cells)
  let sequencer_ua = -1e6*i_cells
  echo "active_ua = $&active_ua"
  echo "sequencer_ua = $&sequencer_ua"
end
.endc

.end
