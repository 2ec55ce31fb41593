leakage: homtrap_core disabled, supply current from a settled transient

* selection, 0 none, 1 alln, 2 allp, 3 single
.param select=0

.include $ROOT/analog/homtrap_core.spice

xcore en0 en1 en2 sel0 sel1 sel2 clear count_clk tap_alln tap_allp tap_single selected sliced
+ VDD_CORE VSS homtrap_core
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xcore.xalln.sync_master)=0 v(xcore.xalln.en_sync)=0 v(xcore.xallp.sync_master)=0 v(xcore.xallp.en_sync)=0 v(xcore.xsingle.sync_master)=0 v(xcore.xsingle.en_sync)=0
.include $ROOT/benches/wire_load.inc
xwires tap_alln tap_allp tap_single selected sliced VSS wire_load

* supplies, the core on its own so that its current is measured alone
vdd VDD 0 {vdd}
vcore VDD_CORE 0 {vdd}
vss VSS 0 0

* first counter stage's clock pin and the wire to it
xload stage0 stage0_b count_clk stage0_b VDD VDD VSS sg13g2_dfrbp_1
cwire count_clk VSS 5f

* controls through kit buffers, every ring disabled and clear held as in idle
vsel0 sel0_src 0 {select==1 ? vdd : 0}
vsel1 sel1_src 0 {select==2 ? vdd : 0}
vsel2 sel2_src 0 {select==3 ? vdd : 0}
vclear clear_src 0 {vdd}
ven en_src 0 0
xbsel0 sel0 sel0_src VDD VSS sg13g2_buf_1
xbsel1 sel1 sel1_src VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1
xben0 en0 en_src VDD VSS sg13g2_buf_1
xben1 en1 en_src VDD VSS sg13g2_buf_1
xben2 en2 en_src VDD VSS sg13g2_buf_1

.tran 1n 400n

.control
save i(vcore)
foreach index 0 1 2 3
  alterparam select = $index
  reset
  run

  * the last 100 ns, after the start-up transient has died away
  let disabled = 1
  meas tran disabled avg i(vcore) from=300n to=400n
  if disabled > 0
    echo "error: the core supplies current"
    quit 1
  end
  let disabled_na = -disabled * 1e9
  echo "* selection $index"
  echo "disabled_na = $&disabled_na"
end
.endc
.end
