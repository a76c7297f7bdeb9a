* SAFIQ gm/ID tables, tt, 27 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

* bias
* The gate sweep vg is |Vgs| for every device. The pfets see it through egp,
* so their source and body sit at 1.8 V and the gate at 1.8 V - vg.
vg g 0 0
vsup sup 0 1.8
egp gp sup g 0 -1
vdn dn 0 0.6
vdp sup dp 0.6

* nfet_01v8
xnfet_01v8_1 dn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xnfet_01v8_2 dn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3
xnfet_01v8_3 dn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
xnfet_01v8_4 dn g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1.0

* pfet_01v8
xpfet_01v8_1 dp gp sup sup sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpfet_01v8_2 dp gp sup sup sky130_fd_pr__pfet_01v8 w=1 l=0.3
xpfet_01v8_3 dp gp sup sup sky130_fd_pr__pfet_01v8 w=1 l=0.5
xpfet_01v8_4 dp gp sup sup sky130_fd_pr__pfet_01v8 w=1 l=1.0

* nfet_01v8_lvt
xnfet_01v8_lvt_1 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xnfet_01v8_lvt_2 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3
xnfet_01v8_lvt_3 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xnfet_01v8_lvt_4 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1.0

* pfet_01v8_lvt
* The model has no bin below L = 0.35 um, so the short lengths start there.
xpfet_01v8_lvt_1 dp gp sup sup sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xpfet_01v8_lvt_2 dp gp sup sup sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xpfet_01v8_lvt_3 dp gp sup sup sky130_fd_pr__pfet_01v8_lvt w=1 l=1.0
xpfet_01v8_lvt_4 dp gp sup sup sky130_fd_pr__pfet_01v8_lvt w=1 l=2.0

* nfet_03v3_nvt
* The model is binned for 0.5 um <= L < 0.908 um only.
xnfet_03v3_nvt_1 dn g 0 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5
xnfet_03v3_nvt_2 dn g 0 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.6
xnfet_03v3_nvt_3 dn g 0 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8
xnfet_03v3_nvt_4 dn g 0 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9

.control
set num_threads=1
set wr_singlescale
set appendwrite
set devices = ( nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt )

* operating-point vectors
foreach dev $devices
  foreach k 1 2 3 4
    set m = m.x{$dev}_{$k}.msky130_fd_pr__{$dev}
    save @{$m}[id] @{$m}[gm] @{$m}[gds] @{$m}[cgg] @{$m}[vth] @{$m}[vdsat] @{$m}[l] @{$m}[w]
  end
end

* sweep and write
* The p-device quantities come out negative, so magnitudes are taken throughout.
foreach vds 0.6 0.3
  alter vdn dc = $vds
  alter vdp dc = $vds
  dc vg 0 1.8 0.05
  foreach dev $devices
    foreach k 1 2 3 4
      set m = m.x{$dev}_{$k}.msky130_fd_pr__{$dev}
      let id = abs(@{$m}[id])
      let gm = @{$m}[gm]
      let l_um = @{$m}[l]*1e6
      let vds_v = 0*id + $vds
      let id_per_w = id/(@{$m}[w]*1e6)
      let gm_over_id = gm/id
      let gds_over_id = @{$m}[gds]/id
      let gm_over_gds = gm/@{$m}[gds]
      let ft_hz = gm/(2*pi*abs(@{$m}[cgg]))
      let vth = abs(@{$m}[vth])
      let vdsat = abs(@{$m}[vdsat])
      wrdata {$dev}_gmid.dat l_um vds_v id_per_w gm_over_id gds_over_id gm_over_gds ft_hz vth vdsat
    end
  end
end
.endc
.end
