# Preset taps, loop filter and regulator

# Preset taps and time constant
fit_presets() {
  local out=$1 tau
  {
    deck_head "preset taps"
    drivers
    echo "vpreset_in preset_in 0 dc 0 pulse({vdd} 0 1n 100p 100p 1 2)"
    echo "xdrive_preset preset_in 0 0 io io preset sky130_fd_sc_hd__inv_1"
    driven_pin psel 0
    driven_pin plow 0
    loop_blocks "" cp_en=lo up=lo upb=hi dn=lo dnb=hi preset=preset psel=psel plow=plow
    echo ".ic v(vctrl)=0 v(xlpf.vc1)=0 v(xldo.vgate)=0"
    echo ".option method=trap klu noinit"
    echo ".save v(vctrl) v(xlpf.vc1) v(preset)"
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    echo "echo \"preset_mid_v = \$&v(vctrl)\""
    echo "let target = v(vctrl) * (1 - exp(-1))"
    echo "set target = \"\$&target\""
    echo "alter vpsel_in dc = 0"
    echo "op"
    echo "echo \"preset_high_v = \$&v(vctrl)\""
    echo "alter vpsel_in dc = $vdd"
    echo "alter vplow_in dc = 0"
    echo "op"
    echo "echo \"preset_low_v = \$&v(vctrl)\""
    echo "alter vplow_in dc = $vdd"
    echo "tran 1n $(calc "30 * $ref_period")"
    echo "meas tran closed when v(preset)=$(calc "$vdd / 2") rise=1"
    # vctrl jumps through its own small switch, so C1 on vc1 sets the time constant
    echo "meas tran reached when v(xlpf.vc1)=\$target rise=1"
    echo "let tau = reached - closed"
    echo "echo \"preset_tau_s = \$&tau\""
    echo ".endc"
    echo ".end"
  } > presets.sp
  simulate presets.sp
  local middle high low
  middle=$(deck_value presets.sp preset_mid_v)
  high=$(deck_value presets.sp preset_high_v)
  low=$(deck_value presets.sp preset_low_v)
  tau=$(deck_value presets.sp preset_tau_s)
  is_true "$low < $middle && $middle < $high" || fail "preset taps are out of order: low $low, middle $middle, high $high V"
  {
    echo "preset_mid_v = $middle"
    echo "preset_high_v = $high"
    echo "preset_low_v = $low"
    echo "preset_tau_s = $tau"
  } > "$out"
  echo "preset_mid_v = $middle"
  echo "preset_tau_ns = $(calc "$tau * 1e9")"
}

# Filter and regulator AC. The regulator carries the running rings' mean current at the 600 MHz
# point and its slope against vosc there.
fit_filter() {
  local out=$1 volts=$2 current=$3 vosc=$4 conductance=$5
  {
    deck_head "filter and regulator"
    drivers
    loop_blocks "" up=lo upb=hi dn=lo dnb=hi vosc=vosc
    echo "vhold hold 0 $volts"
    # 100 Meg only sets the operating point, and it is far above C1 and C2 at 1 kHz
    echo "rhold hold vctrl 100meg"
    echo "iinj 0 vctrl dc 0 ac 1"
    echo "gring vosc 0 vosc 0 $conductance"
    echo "iring vosc 0 dc $(precise "$current - $conductance * $vosc")"
    echo ".option klu"
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    # R1, C1, the gate resistor and C2 follow from the branch voltages at one frequency between the
    # zero and the gate pole
    echo "ac lin 1 1e6 1e6"
    echo "let a = j(v(xlpf.vc1)) * 2 * pi * frequency"
    echo "let b = j(v(xldo.vgate)) * 2 * pi * frequency"
    echo "let det = real(a) * imag(b) - real(b) * imag(a)"
    echo "let c1 = imag(b) / det"
    echo "let c2 = -imag(a) / det"
    echo "let r1 = real((v(vctrl) - v(xlpf.vc1)) / (a * c1))"
    echo "let rg = real((v(vctrl) - v(xldo.vgate)) / (b * c2))"
    echo "echo \"c1_f = \$&c1\""
    echo "echo \"c2_f = \$&c2\""
    echo "echo \"r1_ohm = \$&r1\""
    echo "echo \"gate_ohm = \$&rg\""
    echo "ac dec 20 1e3 1e10"
    echo "let h = v(vosc) / v(xldo.vgate)"
    echo "let hdb = db(h)"
    echo "let gain = mag(h)"
    echo "let dc_gain = gain[0]"
    echo "echo \"ldo_gain = \$&dc_gain\""
    echo "let corner = db(dc_gain) - 3.0103"
    echo "set corner = \"\$&corner\""
    echo "meas ac pole when hdb=\$corner fall=1"
    echo "echo \"ldo_pole_hz = \$&pole\""
    echo "alter iinj acmag = 0"
    echo "alter vdd acmag = 1"
    echo "ac lin 1 1e3 1e3"
    echo "let rail = real(v(vosc))"
    echo "echo \"ldo_rail_gain = \$&rail\""
    echo ".endc"
    echo ".end"
  } > filter.sp
  simulate filter.sp
  local key
  local -A fitted=()
  for key in r1_ohm c1_f gate_ohm c2_f ldo_pole_hz ldo_gain ldo_rail_gain; do
    fitted[$key]=$(deck_value filter.sp "$key")
  done
  for key in r1_ohm c1_f gate_ohm c2_f ldo_pole_hz ldo_gain; do
    is_true "${fitted[$key]} > 0" || fail "$key is ${fitted[$key]}, not positive"
  done
  for key in r1_ohm c1_f gate_ohm c2_f ldo_pole_hz ldo_gain ldo_rail_gain; do
    echo "$key = ${fitted[$key]}"
  done > "$out"
  echo "r1_kohm = $(calc "${fitted[r1_ohm]} / 1e3")"
  echo "c1_pf = $(calc "${fitted[c1_f]} * 1e12")"
  echo "gate_kohm = $(calc "${fitted[gate_ohm]} / 1e3")"
  echo "c2_pf = $(calc "${fitted[c2_f]} * 1e12")"
  echo "ldo_pole_mhz = $(calc "${fitted[ldo_pole_hz]} / 1e6")"
  echo "ldo_gain = ${fitted[ldo_gain]}"
  echo "ldo_rail_gain = ${fitted[ldo_rail_gain]}"
}
