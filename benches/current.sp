SKIRL supply current at every trim code
.include cells/skirl.spice
.include cells/skirl_macro.spice
.include benches/fixture.inc
.param tramp=10n
vemf emf 0 dc 0 ac 1
.control
* reference pin current included, as in the power row
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let supply_ma = -1000*(i(vsupply) + i(vrefsupply))
  echo "supply_c{$code}_ma = $&supply_ma"
end
.endc
.end
