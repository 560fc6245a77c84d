* Deck whose measure finds no crossing, after which ngspice still exits 0
VIN in 0 PULSE(0 1 10p 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 10f
.control
tran 1p 200p
meas tran late when v(out)=2 rise=1
echo CHAR done
.endc
.end
