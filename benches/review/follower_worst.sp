sn_vmdrv follower emitter level with no sink, npn13G2 at wcs, mos_ss and 125 C

.lib cornerHBT.lib hbt_wcs
.lib cornerMOSlv.lib mos_ss
.temp 125

* FOLLOWERS, BASE AT VCC
Vcc vcc 0 2.2
Xideal vcc vcc emitter 0 npn13G2 Nx=2
Ileak emitter 0 1m
Xoff vcc vcc drain 0 npn13G2 Nx=2
Vmeter drain sense 0
Xsink sense 0 0 0 sg13_lv_nmos w=10u l=0.5u

.control
foreach current 1m 1u 100n 10n
  alter ileak dc = $current
  op
  let vbe = 2.2 - v(emitter)
  echo "sink $current: a = $&v(emitter) V, Vbe = $&vbe V"
end
let vbe = 2.2 - v(drain)
echo "off NMOS: a = $&v(drain) V, Vbe = $&vbe V, leakage $&i(vmeter) A"
.endc
.end
