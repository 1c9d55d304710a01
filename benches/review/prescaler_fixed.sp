sn_presc23_x1 divide by 3, D2 = !Q1 and Q buffered from QB2

.lib cornerMOSlv.lib mos_tt
.temp 25

* CELLS
.subckt inverter in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=0.64u l=0.13u
XN out in vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends

.subckt stages x clk y qb vdd vss
XP3 y clk vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XN3 y clk ny vss sg13_lv_nmos w=0.9u l=0.13u
XN2 ny x vss vss sg13_lv_nmos w=0.9u l=0.13u
XP4 qb y vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XN4 qb clk nq vss sg13_lv_nmos w=0.6u l=0.13u
XN5 nq y vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

* FLIP-FLOP 1, X1 = !(QB1 & (Q2BAR | MCB))
XP1 px1 clk vdd vdd sg13_lv_pmos w=0.7u l=0.13u
XP2 x1 qb1 px1 vdd sg13_lv_pmos w=0.7u l=0.13u
XP3 pm1 q2bar px1 vdd sg13_lv_pmos w=0.7u l=0.13u
XP4 x1 mcb pm1 vdd sg13_lv_pmos w=0.7u l=0.13u
XN1 x1 qb1 nm1 0 sg13_lv_nmos w=0.42u l=0.13u
XN2 nm1 q2bar 0 0 sg13_lv_nmos w=0.42u l=0.13u
XN3 nm1 mcb 0 0 sg13_lv_nmos w=0.42u l=0.13u
Xback1 x1 clk y1 qb1 vdd 0 stages

* FLIP-FLOP 2, D2 = QB1, so QB2 carries Q2
XP5 px2 clk vdd vdd sg13_lv_pmos w=0.7u l=0.13u
XP6 x2 qb1 px2 vdd sg13_lv_pmos w=0.7u l=0.13u
XN4 x2 qb1 0 0 sg13_lv_nmos w=0.42u l=0.13u
Xback2 x2 clk y2 qb2 vdd 0 stages
Xbuffer1 qb2 q2bar vdd 0 inverter
Xbuffer2 q2bar q vdd 0 inverter
Xmc mc mcb vdd 0 inverter
Cload q 0 10f

* SOURCES
Vdd vdd 0 1.2
Vmc mc 0 1.2
Vclk clk 0 pulse(0 1.2 0.5n 66.7p 66.7p 433.3p 1n)
.ic v(qb1)=1.2 v(qb2)=0 v(q2bar)=1.2 v(q)=0

.control
foreach load 10f 1f
  alter cload $load
  tran 1p 10.5n

  * DIVISION
  meas tran rise1 when v(q)=0.6 rise=1
  meas tran rise2 when v(q)=0.6 rise=2
  meas tran rise3 when v(q)=0.6 rise=3
  meas tran fall1 when v(q)=0.6 fall=1
  meas tran fall2 when v(q)=0.6 fall=2
  meas tran fall3 when v(q)=0.6 fall=3
  let period = rise3 - rise2
  let high = fall1 - rise1
  echo "load $load: Q period $&period s, Q high $&high s"

  * LOW INTERVALS
  let top = 0
  let worst = 0
  foreach edge 1 2 3
    let start = fall$edge + 300p
    let stop = fall$edge + 1700p
    meas tran peak max v(q) from=$&start to=$&stop
    meas tran dip max v(qb2) from=$&start to=$&stop
    let top = max(top, peak)
    let worst = max(worst, dip)
  end
  let fraction = top / 1.2
  echo "load $load: largest Q while low $&top V ($&fraction of VDD), largest QB2 $&worst V"

  * SPIKE EDGE
  let start = fall2 + 700p
  let stop = fall2 + 1300p
  meas tran before find v(qb2) at=$&start
  meas tran qb2low max v(qb2) from=$&start to=$&stop
  meas tran qhigh max v(q) from=$&start to=$&stop
  echo "load $load: spike edge QB2 $&before V to $&qb2low V, Q peak $&qhigh V"
end
.endc
.end
