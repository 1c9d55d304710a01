sn_ctoc cascode source level, sg13_hv_nmos at ss and -40 C

.lib cornerMOShv.lib mos_ss
.temp -40

* CASCODES, GATE AT VDD AND AT 1.7 V
Vdrain drain 0 2.0
Vgate gate 0 1.08
Vraised raised 0 1.7
Xcascode drain gate source 0 sg13_hv_nmos w=10u l=0.45u
Isink source 0 100u
Xraised drain raised lifted 0 sg13_hv_nmos w=10u l=0.45u
Ilifted lifted 0 100u

* THRESHOLD, 1 UA PER UM
Vtest test 0 1.0
Vsweep sweep 0 0
Xthreshold test sweep 0 0 sg13_hv_nmos w=10u l=0.45u

.control
foreach current 100u 300u
  alter isink dc = $current
  alter ilifted dc = $current
  op
  echo "sink $current: source $&v(source) V with gate 1.08 V, $&v(lifted) V with gate 1.7 V"
end

dc vsweep 0 1.8 1m
meas dc threshold when i(vtest)=-10u
.endc
.end
