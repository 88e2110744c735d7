model lo: extracted generator into both banks through the lo route, lo gates of the main bank
.include spice/rx315.spice

.param fclk=1.26e9
.param tper={1/fclk}
.param tedge=50p
.param dutyp=0.5
.param skewn=0
.param trel=4.75

.include benches/lo_fixture.inc

.control
save lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7
* the same step as the phases bench; the last two lo periods are used
tran 1p 20n 8n 10p
linearize
set wr_singlescale
set wr_vecnames
wrdata lo.dat lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7
.endc

.end
