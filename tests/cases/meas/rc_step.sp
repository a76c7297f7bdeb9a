RC step through a subcircuit, for the raw file reader test
* 100 MHz pulse into a two-section RC (tau about 0.2 ns)

.subckt rc in out
R1 in mid 100
R2 mid out 100
C1 mid 0 0.1p
C2 out 0 1p
.ends

Vin in 0 PULSE(0 1 2n 20p 20p 4.98n 10n)
Xrc in out rc
Rload out 0 1Meg

.options method=trap
.tran 10p 40n 0 10p
.end
