* cosim_stuck1: the trim logic in d_cosim with COMP stuck at 1 (the comparator always says
* its trip point is too high). Every bit is cleared: the search must end on 00000, with no
* COMP edge, which is the pattern the benches flag (a search pinned at the bottom of the range).
* The common deck's COMP inverter has its input tied to ground.

.control
* runs before the common deck's .control, which sets it again before its transient
set num_threads=1
.endc

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cosim_common.sp

vstuck compin 0 0

.end
