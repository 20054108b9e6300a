DAC start-up from zero: dac_bias with the array and switches, supplies ramped over 1 us, clock stopped
.include $ROOT/spice/dac.spice

* every supply, reference and bias pin from zero over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vdac vdac 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vrefp refps 0 pwl(0 0 1u 0.85)
vrefn refns 0 pwl(0 0 1u 0.35)
rrefp refps refp 1
rrefn refns refn 1
iibias vdd ibias pwl(0 0 1u 10u)

xbias ibias refp refn vcm ibo1 ibo2 ibq ibd vdd 0 bias
xl1 ibo1 ibo1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xl2 ibo2 ibo2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlq ibq ibq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* the DAC on a supply of its own; the clock is stopped at mid code 0001111
xdac dhi dhi dhi dhi 0 0 0 ioutp ioutn refp refn ibd vdac vddd 0 dac
rdhi vddd dhi 50

* outputs into the virtual grounds, which come up with the supplies
vvg vg 0 pwl(0 0 1u 0.6)
rop vg ioutp 10
ron vg ioutn 10

.tran 5n 20u uic
.control
run
let idd = -i(vdac)
meas tran ifinal find idd at=20u
let err = abs(idd / ifinal - 1)
meas tran errmax max err from=1u to=20u
if errmax < 0.01
  let settle_us = 0
else
  meas tran tlast when err=0.01 cross=last from=1u to=20u
  let settle_us = 1e6 * (tlast - 1u)
end
let ns = v(xdac.xarray.ns)
meas tran ns_final find ns at=20u
echo "supply current $&ifinal A at 20 us, sink gate line $&ns_final V"
echo "settle_us = $&settle_us"
.endc
.end
