SKIRL bias headroom at codes 0, 8 and 15
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=10n
vemf emf 0 dc 0 ac 1
.include benches/trim.inc
.control
* pair current from the drop over the coils' loss resistors, 2 pi 2.44 GHz 7 nH / 10
* the damping resistors carry another 0.7 %, left out
save v(vdd) v(xdut.xmacro.vb) v(xdut.sp) v(xdut.ldp) v(xdut.ldn) v(xdut.xltp.mid) v(xdut.xltn.mid) v(xdut.xmacro.pd)
foreach code 0 8 15
  alterparam code = $code
  reset
  tran 50p 200n 0 100p
  meas tran vdd_c{$code} avg v(vdd) from=150n to=200n
  meas tran vb_c{$code} avg v(xdut.xmacro.vb) from=150n to=200n
  meas tran vs_c{$code} avg v(xdut.sp) from=150n to=200n
  let dropp = v(xdut.xltp.mid)-v(xdut.ldp)
  let dropn = v(xdut.xltn.mid)-v(xdut.ldn)
  meas tran dropp_c{$code} avg dropp from=150n to=200n
  meas tran dropn_c{$code} avg dropn from=150n to=200n
  meas tran pd_c{$code} avg v(xdut.xmacro.pd) from=150n to=200n
  let vb_margin = vdd_c{$code} - vb_c{$code}
  let pair_ma = 1000*(dropp_c{$code} + dropn_c{$code})/2/(2*3.14159265*2.44e9*7e-9/10)
  let pair_ratio = pair_ma/1000/(40e-6*(12+$code))
  echo "vb_margin_c{$code} = $&vb_margin"
  echo "pair_current_c{$code}_ma = $&pair_ma"
  echo "pair_ratio_c{$code} = $&pair_ratio"
end
.endc
.end
