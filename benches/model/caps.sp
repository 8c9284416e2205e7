yamrefpipe model: MIM capacitors of the summing nodes
* ============================================================================
* caps.sp   capacitance of each summing-node MIM capacitor
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* One capacitor for each MIM instance on a summing node, each its own draw
* ----------------------------------------------------------------------------

vtop top 0 0.9

@CAPACITORS@

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
foreach name @NAMES@
  let value = @c.x{$name}.c1[capacitance]
  echo "$name $&value" >> caps.out
end
rusage all
.endc

.end
