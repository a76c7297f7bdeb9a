# Sizing tables

The gm/ID tables (`<device>_gmid.csv`) and the inverter delay table (`inverter_delay.csv`) are sizing aids from the SKY130 tt models at 27 C, remade from `gmid.sp` and `inverter_delay.sp` with `make tables` (about 90 s on one core, `make -B tables` forces a rerun), so a CSV is never edited by hand.

The gm/ID sweeps step |Vgs| from 0 to 1.8 V in 50 mV at |Vds| = 0.6 V and 0.3 V, with source and body on the rail and W = 1 um (5 um for nfet_03v3_nvt). The lengths are 0.15, 0.3, 0.5 and 1 um, except for pfet_01v8_lvt (0.35 to 2 um) and nfet_03v3_nvt (0.5 to 0.9 um), whose models cover only those ranges. The inverter is an nfet_01v8/pfet_01v8 pair with wp = 2 wn and drawn junctions, driven by a 100 ps (10-90 %) ramp into the extra load load_ff, and its delays are taken at 50 % and its transitions at 20-80 %.
