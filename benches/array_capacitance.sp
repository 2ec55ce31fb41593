array_capacitance: each control line and VDDA of the whole array, from the charge a small step draws

* The array waits as it does before a ring is selected: power high, every other control line low.
xarray row0 row1 row2 row3
+ column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11
+ column12 column13 column14 column15 column16 column17 column18 column19 column20 column21 column22 column23
+ run power clear count_clk VDD VSS homtrap_array

* Each line takes a 10 mV step of its own over 1 ns, 4 ns apart, and the charge that its source gives
* in the 3 ns from the step's start is its capacitance to everything, wires and devices. VDD steps twice, with power low
* and then high, and the difference is the capacitance that hangs on VDDA behind the header.
.param tvdd_low=10n tpower_rise=15n tvdd_high=50n
.param tpower=60n trun=64n tclear=68n trow0=72n trow1=76n trow2=80n
.param trow3=84n tcolumn0=88n tcolumn1=92n tcolumn2=96n tcolumn3=100n tcolumn4=104n
.param tcolumn5=108n tcolumn6=112n tcolumn7=116n tcolumn8=120n tcolumn9=124n tcolumn10=128n
.param tcolumn11=132n tcolumn12=136n tcolumn13=140n tcolumn14=144n tcolumn15=148n tcolumn16=152n
.param tcolumn17=156n tcolumn18=160n tcolumn19=164n tcolumn20=168n tcolumn21=172n tcolumn22=176n
.param tcolumn23=180n

vdd VDD 0 pwl(0 {vdd} {tvdd_low} {vdd} {tvdd_low+1n} {vdd-0.01} {tvdd_high} {vdd-0.01} {tvdd_high+1n} {vdd-0.02})
vss VSS 0 0
vpower power 0 pwl(0 0 {tpower_rise} 0 {tpower_rise+1n} {vdd} {tpower} {vdd} {tpower+1n} {vdd-0.01})
vrun run 0 pwl(0 0 {trun} 0 {trun+1n} 0.01)
vclear clear 0 pwl(0 0 {tclear} 0 {tclear+1n} 0.01)
vrow0 row0 0 pwl(0 0 {trow0} 0 {trow0+1n} 0.01)
vrow1 row1 0 pwl(0 0 {trow1} 0 {trow1+1n} 0.01)
vrow2 row2 0 pwl(0 0 {trow2} 0 {trow2+1n} 0.01)
vrow3 row3 0 pwl(0 0 {trow3} 0 {trow3+1n} 0.01)
vcolumn0 column0 0 pwl(0 0 {tcolumn0} 0 {tcolumn0+1n} 0.01)
vcolumn1 column1 0 pwl(0 0 {tcolumn1} 0 {tcolumn1+1n} 0.01)
vcolumn2 column2 0 pwl(0 0 {tcolumn2} 0 {tcolumn2+1n} 0.01)
vcolumn3 column3 0 pwl(0 0 {tcolumn3} 0 {tcolumn3+1n} 0.01)
vcolumn4 column4 0 pwl(0 0 {tcolumn4} 0 {tcolumn4+1n} 0.01)
vcolumn5 column5 0 pwl(0 0 {tcolumn5} 0 {tcolumn5+1n} 0.01)
vcolumn6 column6 0 pwl(0 0 {tcolumn6} 0 {tcolumn6+1n} 0.01)
vcolumn7 column7 0 pwl(0 0 {tcolumn7} 0 {tcolumn7+1n} 0.01)
vcolumn8 column8 0 pwl(0 0 {tcolumn8} 0 {tcolumn8+1n} 0.01)
vcolumn9 column9 0 pwl(0 0 {tcolumn9} 0 {tcolumn9+1n} 0.01)
vcolumn10 column10 0 pwl(0 0 {tcolumn10} 0 {tcolumn10+1n} 0.01)
vcolumn11 column11 0 pwl(0 0 {tcolumn11} 0 {tcolumn11+1n} 0.01)
vcolumn12 column12 0 pwl(0 0 {tcolumn12} 0 {tcolumn12+1n} 0.01)
vcolumn13 column13 0 pwl(0 0 {tcolumn13} 0 {tcolumn13+1n} 0.01)
vcolumn14 column14 0 pwl(0 0 {tcolumn14} 0 {tcolumn14+1n} 0.01)
vcolumn15 column15 0 pwl(0 0 {tcolumn15} 0 {tcolumn15+1n} 0.01)
vcolumn16 column16 0 pwl(0 0 {tcolumn16} 0 {tcolumn16+1n} 0.01)
vcolumn17 column17 0 pwl(0 0 {tcolumn17} 0 {tcolumn17+1n} 0.01)
vcolumn18 column18 0 pwl(0 0 {tcolumn18} 0 {tcolumn18+1n} 0.01)
vcolumn19 column19 0 pwl(0 0 {tcolumn19} 0 {tcolumn19+1n} 0.01)
vcolumn20 column20 0 pwl(0 0 {tcolumn20} 0 {tcolumn20+1n} 0.01)
vcolumn21 column21 0 pwl(0 0 {tcolumn21} 0 {tcolumn21+1n} 0.01)
vcolumn22 column22 0 pwl(0 0 {tcolumn22} 0 {tcolumn22+1n} 0.01)
vcolumn23 column23 0 pwl(0 0 {tcolumn23} 0 {tcolumn23+1n} 0.01)

* the counter's first flip-flop clock pin, as the core's benches load count_clk
cwire count_clk VSS 5f

* The charge is summed from the sampled current, so the ramps need several steps each. KLU solves the
* flat array's matrix several times faster than the default solver.
.option klu
.tran 0.1n 190n

.control
save i(vdd) i(vpower) i(vrun) i(vclear) i(vrow0) i(vrow1) i(vrow2) i(vrow3)
save i(vcolumn0) i(vcolumn1) i(vcolumn2) i(vcolumn3) i(vcolumn4) i(vcolumn5) i(vcolumn6) i(vcolumn7)
save i(vcolumn8) i(vcolumn9) i(vcolumn10) i(vcolumn11) i(vcolumn12) i(vcolumn13) i(vcolumn14) i(vcolumn15)
save i(vcolumn16) i(vcolumn17) i(vcolumn18) i(vcolumn19) i(vcolumn20) i(vcolumn21) i(vcolumn22) i(vcolumn23)
run

* The source's standing current over the nanosecond before its step is taken out of the charge.
set lines = ( power run clear row0 row1 row2 row3 )
set lines = ( $lines column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 )
set lines = ( $lines column11 column12 column13 column14 column15 column16 column17 column18 column19 )
set lines = ( $lines column20 column21 column22 column23 )
let index = 0
foreach line $lines
  let start = 60e-9 + 4e-9 * index
  let index = index + 1
  let before = start - 1e-9
  let finish = start + 3e-9
  let standing = 1
  let charge = 1
  meas tran standing avg i(v$line) from=$&before to=$&start
  meas tran charge integ i(v$line) from=$&start to=$&finish
  if standing = 1 | charge = 1
    echo "error: the step of $line was not measured"
    quit 1
  end
  let femtofarads = abs(charge - standing * 3e-9) / 0.01 * 1e15
  echo "c_{$line}_ff = $&femtofarads"
end

* VDD with power low and then high
let femtofarads = vector(2)
let index = 0
foreach start 10e-9 50e-9
  let before = $start - 1e-9
  let finish = $start + 3e-9
  let standing = 1
  let charge = 1
  meas tran standing avg i(vdd) from=$&before to=$start
  meas tran charge integ i(vdd) from=$start to=$&finish
  if standing = 1 | charge = 1
    echo "error: the step of VDD was not measured"
    quit 1
  end
  let femtofarads[index] = abs(charge - standing * 3e-9) / 0.01 * 1e15
  let index = index + 1
end
let c_vdd_ff = femtofarads[0]
let c_vdda_pf = (femtofarads[1] - femtofarads[0]) / 1000
echo "c_vdd_ff = $&c_vdd_ff"
echo "c_vdda_pf = $&c_vdda_pf"
.endc
.end
