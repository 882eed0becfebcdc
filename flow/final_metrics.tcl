# ==============================================================================
# final_metrics.tcl    worst slack of each corner in the final metrics
# ==============================================================================

foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -max -scene $corner]
  utl::metric_float "timing__hold__ws__corner:$corner"  [sta::worst_slack -min -scene $corner]
}
