* core, loop and buffer at the core's bias, driven by the tank's swing, for their capacitance in oscillation
.param supply={vdd} itail=4m peak=@PEAK@

* the swing about a common mode that the core sets for itself
vdrivep tankp middle sin(0 {peak/2} @FREQUENCY@)
vdriven middle tankn sin(0 {peak/2} @FREQUENCY@)

.control
set num_threads=1
set wr_singlescale
foreach current @CURRENTS@
  alterparam itail = $current
  reset
  tran 4p @SETTLE_END@ @SETTLE@ 4p
  let vd = v(tankp) - v(tankn)
  let id = (-i(vdrivep) - i(vdriven)) / 2
  wrdata swing_{$current}.txt vd id
  destroy all
end
.endc
.end
