Rawpi level shifter, 1.2 V logic to vdda

.param tedge=100p
.param tup=5n
.param tdown=15n
.param tstop=25n

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* DRIVE
* A logic output stands in as a 100 ps ramp behind 500 ohm.
Vdrive drive 0 PWL(0 0 {tup} 0 {tup+tedge} {vddl} {tdown} {vddl} {tdown+tedge} 0)
Rdrive drive in 500

Xls in out outb vddl vdda 0 ls

* LOADS (estimates)
* A band bit reaches the switches of seven dstages and their wiring.
Cout out 0 50f
Coutb outb 0 50f

.option method=trap
.tran 5p {tstop} 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let iddl = i(vddl)
let idda = i(vdda)
wrdata ls.dat v(in) v(out) v(outb) iddl idda
rusage
.endc

.end
