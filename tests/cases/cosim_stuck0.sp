* cosim_stuck0: the trim logic in d_cosim with COMP stuck at 0 (the comparator always says
* its trip point is not too high). Every bit is kept: the search must end on 11111, with no
* COMP edge, which is the pattern the benches flag (a search pinned at the top of the range).
* The common deck's COMP inverter has its input tied to VIN.

.control
* runs before the common deck's .control, which sets it again before its transient
set num_threads=1
.endc

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cosim_common.sp

vstuck compin vin 0

.end
