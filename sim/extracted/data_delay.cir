* gu_dcvsl_xor2 and sg13g2_xor2_1 extracted, data delay and supply energy

.lib cornerMOSlv.lib mos_tt
.include gu_dcvsl_xor2.spice
.include sg13g2_xor2_1.spice
.temp 25

* SUPPLIES
* One source per cell, so each cell's supply energy is its own
VGU vgu 0 @VDD@
VKIT vkit 0 @VDD@

* STIMULUS
@STIMULUS@

* CELLS
@INSTANCES@

* LOADS
CY y 0 @LOAD@
CYN y_n 0 @LOAD@
CX x 0 @LOAD@

.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 2p
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* Cycle 0 from 5 ns, code 00 with A last: B_N rises at 6 ns, A_N at 7 ns, Y falls
meas tran check_gu_delay trig v(a_n) val=@HALF@ td=6.5n rise=1 targ v(y) val=@HALF@ td=6.5n fall=1
meas tran check_gu_charge integ i(vgu) from=5n to=10n
* Kit step 0 at 6 ns, A rises with B low, X rises; steps 0 and 1 make the first pair
meas tran check_kit_delay trig v(ka) val=@HALF@ rise=1 targ v(x) val=@HALF@ rise=1
meas tran check_kit_charge integ i(vkit) from=5n to=15n
wrdata wave.txt v(pre) v(a) v(a_n) v(b) v(b_n) v(y) v(y_n) i(vgu) v(ka) v(kb) v(x) i(vkit)
quit
.endc
.end
