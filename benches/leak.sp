* off leakage into the selected path

* tight current tolerance and a small gmin: the figure is a nanoampere sum
.option abstol=1e-15 gmin=1e-15

* Solve with KLU. The buses of the unselected groups float between off switches, and with the
* default solver the operating point at some biases fell back to a transient one and left a false
* current of tens of nA.
.option klu
* Give every node 100 TOhm to ground. At ss 0 C the off switches conduct femtoamperes, the
* unselected group buses are left without a defined level, and at one bias of the ss_cold crossing
* with low passives (path 0.45 V, lines 1.62 V) the operating point fell back to a transient one
* that left a false 4.7 uA. The shunts carry at most 20 fA per node at 1.98 V, under a picoampere
* on all the nodes of the path.
.option rshunt=1e14
.include $ROOT/spice/mux_slice.spice
.include $ROOT/spice/bl_mux.spice

* supplies and selects, BL0 selected
Vdd vdd_rail 0 {vdd}
Vddh vddh_rail 0 {vddh}
Vsel vsel 0 {vdd}
Rs1_0 sel1_0 vsel 1k
Rs1_1 sel1_1 0 1k
Rs1_2 sel1_2 0 1k
Rs1_3 sel1_3 0 1k
Rs1_4 sel1_4 0 1k
Rs1_5 sel1_5 0 1k
Rs1_6 sel1_6 0 1k
Rs1_7 sel1_7 0 1k
Rs1_8 sel1_8 0 1k
Rs1_9 sel1_9 0 1k
Rs1_10 sel1_10 0 1k
Rs1_11 sel1_11 0 1k
Rs1_12 sel1_12 0 1k
Rs1_13 sel1_13 0 1k
Rs1_14 sel1_14 0 1k
Rs1_15 sel1_15 0 1k
Rs1_16 sel1_16 0 1k
Rs1_17 sel1_17 0 1k
Rs1_18 sel1_18 0 1k
Rs1_19 sel1_19 0 1k
Rs1_20 sel1_20 0 1k
Rs1_21 sel1_21 0 1k
Rs1_22 sel1_22 0 1k
Rs1_23 sel1_23 0 1k
Rs1_24 sel1_24 0 1k
Rs1_25 sel1_25 0 1k
Rs1_26 sel1_26 0 1k
Rs1_27 sel1_27 0 1k
Rs1_28 sel1_28 0 1k
Rs1_29 sel1_29 0 1k
Rs1_30 sel1_30 0 1k
Rs1_31 sel1_31 0 1k
Rs2_0 sel2_0 vsel 1k
Rs2_1 sel2_1 0 1k
Rs2_2 sel2_2 0 1k
Rs2_3 sel2_3 0 1k

Xmux force sense bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blc0 blc1 blc2
+ blc3 blc4 blc5 blc6 blc7 blc8 blc9 blc10 blc11 blc12 blc13 blc14 blc15 sel1_0 sel1_1 sel1_2 sel1_3
+ sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15 sel1_16
+ sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27 sel1_28
+ sel1_29 sel1_30 sel1_31 sel2_0 sel2_1 sel2_2 sel2_3 vdd_rail vddh_rail 0 bl_mux

* selected path held at one level from both pads and the line
Vset vset 0 0
Vforce vset force_m 0
Rforce force_m force 100
Vsense vset sense_m 0
Rsense sense_m sense 100
Vline vset line_m 0
Rline line_m bl0 100

* other lines at one level
Vother vother 0 0
Rp_bl1 bl1 vother 1k
Rp_bl2 bl2 vother 1k
Rp_bl3 bl3 vother 1k
Rp_bl4 bl4 vother 1k
Rp_bl5 bl5 vother 1k
Rp_bl6 bl6 vother 1k
Rp_bl7 bl7 vother 1k
Rp_bl8 bl8 vother 1k
Rp_bl9 bl9 vother 1k
Rp_bl10 bl10 vother 1k
Rp_bl11 bl11 vother 1k
Rp_bl12 bl12 vother 1k
Rp_bl13 bl13 vother 1k
Rp_bl14 bl14 vother 1k
Rp_bl15 bl15 vother 1k
Rp_blc0 blc0 vother 1k
Rp_blc1 blc1 vother 1k
Rp_blc2 blc2 vother 1k
Rp_blc3 blc3 vother 1k
Rp_blc4 blc4 vother 1k
Rp_blc5 blc5 vother 1k
Rp_blc6 blc6 vother 1k
Rp_blc7 blc7 vother 1k
Rp_blc8 blc8 vother 1k
Rp_blc9 blc9 vother 1k
Rp_blc10 blc10 vother 1k
Rp_blc11 blc11 vother 1k
Rp_blc12 blc12 vother 1k
Rp_blc13 blc13 vother 1k
Rp_blc14 blc14 vother 1k
Rp_blc15 blc15 vother 1k

* clamp copies at the pad voltage
* The two pad clamps sit inside bl_mux with no meter of their own. A copy of each on the same
* pad level and VDDH, with its own meter, gives the clamp part of the leakage, and the switch part
* is the total less the clamp part, so it holds the switches' channels, GIDL and junctions.
Vclamp_force vset clamp_force 0
Xclamp_force_copy clamp_force vddh_rail 0 pad_clamp
Vclamp_sense vset clamp_sense 0
Xclamp_sense_copy clamp_sense vddh_rail 0 pad_clamp

.control
set num_threads=1

* sum the currents into the path at each level, with the other lines at 0 V and at VDD
* Each part keeps its sign, positive into the path, because clamp and switch currents can cancel.
let vdd_level = @vdd[dc]
set vdd_level = "$&vdd_level"
set worst_na = -1
set clamp_max_na = 0
foreach lines_v 0 $vdd_level
  foreach path_v 0 0.45 0.9 1.35 1.8 $vdd_level
    alter vset dc = $path_v
    alter vother dc = $lines_v
    op
    let total_na = (i(vforce) + i(vsense) + i(vline)) * 1e9
    let clamp_na = (i(vclamp_force) + i(vclamp_sense)) * 1e9
    let switch_na = total_na - clamp_na
    echo "leak: path $path_v V, lines $lines_v V: total $&total_na nA, clamps $&clamp_na nA, switches $&switch_na nA"
    if abs(clamp_na) > $clamp_max_na
      let clamp_size = abs(clamp_na)
      set clamp_max_na = "$&clamp_size"
    end
    if abs(total_na) > $worst_na
      let worst = abs(total_na)
      set worst_na = "$&worst"
      set worst_clamp_na = "$&clamp_na"
      set worst_switch_na = "$&switch_na"
      set worst_path_v = $path_v
      set worst_lines_v = $lines_v
    end
  end
end

* figures at the worst bias, and the largest clamp part at any bias
echo "leak_na = $worst_na"
echo "leak_clamp_na = $worst_clamp_na"
echo "leak_switch_na = $worst_switch_na"
echo "leak_path_v = $worst_path_v"
echo "leak_lines_v = $worst_lines_v"
echo "leak_clamp_max_na = $clamp_max_na"
.endc
.end
