# worst slack of the routed design at each corner, as metrics of the final report
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts "corner $corner: worst setup slack $setup, worst hold slack $hold"
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
}
