# Deck pieces and result files shared by the block fits

target_hz=600e6

# Bias points of the ring's cycle
bias_points=12

# Value of a fit's result file, which must hold it
result() {
  local found
  found=$(value "$2" < "$1")
  [ -n "$found" ] || fail "no $2 in $work/$1"
  echo "$found"
}

# Pin settings as name=net words
set_pins() {
  local setting
  for setting in "$@"; do pin[${setting%%=*}]=${setting#*=}; done
}

# Bias, pump, filter and regulator, pump output through an ammeter
loop_blocks() {
  local suffix=$1; shift
  pin=([vdd]=vdd [vss]=0 [en]=hi [cp_en]=hi [icp0]=lo [icp1]=lo [icp]=icp$suffix [idac]=idac$suffix
       [up]=up$suffix [upb]=upb$suffix [dn]=dn$suffix [dnb]=dnb$suffix [preset]=lo [psel]=lo [plow]=lo
       [vosc]=vosc$suffix)
  set_pins "$@"
  instance "xbias$suffix" safiq_bias
  # No DAC here, so its reference current returns straight to vdd
  echo "vidac$suffix vdd idac$suffix 0"
  pin[vctrl]=pump$suffix
  instance "xcp$suffix" safiq_cp
  echo "vsense$suffix pump$suffix vctrl$suffix 0"
  pin[vctrl]=vctrl$suffix
  instance "xlpf$suffix" safiq_lpf
  instance "xldo$suffix" safiq_ldo
}

# Clock through 1 k and two kit inverters
clock_path() {
  local source=$1 name=$2
  echo "r${name}_in $source ${name}_in 1k"
  echo "x${name}_1 ${name}_in 0 0 io io ${name}_b sky130_fd_sc_hd__inv_1"
  echo "x${name}_2 ${name}_b 0 0 io io $name sky130_fd_sc_hd__inv_1"
}

# Bias, idle pump, core and the top's output path
core_lines() {
  local core=$1 band=$2 volts=$3 lane node; shift 3
  echo "vctrl vctrl 0 $volts"
  pin=([vdd]=vdd [vss]=0 [en]=hi [cp_en]=lo [icp0]=lo [icp1]=lo [icp]=icp [idac]=idac
       [up]=lo [upb]=hi [dn]=lo [dnb]=hi [vctrl]=vctrl)
  instance xbias safiq_bias
  instance xcp safiq_cp
  control_pins "$band" 0
  for lane in clk_p clk_n dat_p dat_n; do pin[mux_$lane]=mux_$lane; done
  for node in "${ring_nodes[@]}" vosc; do pin[$node]=$node; done
  set_pins "$@"
  instance xcore "$core"
  output_path
  for lane in clk_p clk_n dat_p dat_n; do echo "cpin_$lane $lane 0 25f"; done
}
