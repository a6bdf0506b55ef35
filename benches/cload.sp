* bit-line load added by the multiplexer

.include $ROOT/spice/mux_slice.spice
.include $ROOT/spice/bl_mux.spice

* supplies and selects, BL5 select on its own source
Vdd vdd_rail 0 {vdd}
Vddh vddh_rail 0 {vddh}
Vsel vsel 0 0
Rs1_0 sel1_0 0 1k
Rs1_1 sel1_1 0 1k
Rs1_2 sel1_2 0 1k
Rs1_3 sel1_3 0 1k
Rs1_4 sel1_4 0 1k
Rs1_5 sel1_5 vsel 1k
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

* drive BL5 through 1 kOhm, AC on its bias
Vline line 0 dc {vdd/2} ac 1
Rline line line_r 1k
Vmeter line_r bl5 0

* leave the pads open, 1 GOhm only sets their operating point
Vpark vpark 0 {vdd/2}
Rforce force vpark 1G
Rsense sense vpark 1G

* park the other lines at mid level
Rp_bl0 bl0 vpark 10k
Rp_bl1 bl1 vpark 10k
Rp_bl2 bl2 vpark 10k
Rp_bl3 bl3 vpark 10k
Rp_bl4 bl4 vpark 10k
Rp_bl6 bl6 vpark 10k
Rp_bl7 bl7 vpark 10k
Rp_bl8 bl8 vpark 10k
Rp_bl9 bl9 vpark 10k
Rp_bl10 bl10 vpark 10k
Rp_bl11 bl11 vpark 10k
Rp_bl12 bl12 vpark 10k
Rp_bl13 bl13 vpark 10k
Rp_bl14 bl14 vpark 10k
Rp_bl15 bl15 vpark 10k
Rp_blc0 blc0 vpark 10k
Rp_blc1 blc1 vpark 10k
Rp_blc2 blc2 vpark 10k
Rp_blc3 blc3 vpark 10k
Rp_blc4 blc4 vpark 10k
Rp_blc5 blc5 vpark 10k
Rp_blc6 blc6 vpark 10k
Rp_blc7 blc7 vpark 10k
Rp_blc8 blc8 vpark 10k
Rp_blc9 blc9 vpark 10k
Rp_blc10 blc10 vpark 10k
Rp_blc11 blc11 vpark 10k
Rp_blc12 blc12 vpark 10k
Rp_blc13 blc13 vpark 10k
Rp_blc14 blc14 vpark 10k
Rp_blc15 blc15 vpark 10k

.control
set num_threads=1

* read the corner supplies
op
set vdd_value = "$&v(vdd_rail)"
set vddh_value = "$&v(vddh_rail)"
set c_added = 0
set c_selected = 0
set bad_state = 0
set measured = 0

* Read the admittance at 10 MHz, far above the leakage corners of the floating group nodes and
* far below the 1 kOhm source pole. The result is flat within 0.01 % from 1 kHz to 100 MHz.
foreach select 0 1
  let vsel_dc = $select * $vdd_value
  alter vsel dc = $&vsel_dc
  foreach fraction 0 0.5 1
    let vline_dc = $fraction * $vdd_value
    set line_bias = "$&vline_dc"
    alter vline dc = $line_bias

    * check the select state of BL5
    op
    let on_level = v(xmux.xg0.on5) / $vddh_value
    let on_b_level = v(xmux.xg0.on_b5) / $vddh_value
    if $select = 1
      if on_level < 0.9 | on_b_level > 0.1
        echo "error: BL5 switch not on, on5 $&on_level on_b5 $&on_b_level of VDDH"
        set bad_state = 1
      end
    else
      if on_level > 0.1 | on_b_level < 0.9
        echo "error: BL5 switch not off, on5 $&on_level on_b5 $&on_b_level of VDDH"
        set bad_state = 1
      end
    end

    * take the capacitance from the line admittance
    ac lin 1 10meg 10meg
    let c_ff = imag(i(vmeter) / v(bl5)) / (2 * pi * real(frequency)) * 1e15
    echo "select $select, BL5 at $line_bias V: $&c_ff fF"
    let next_count = $measured + 1
    set measured = "$&next_count"
    if $select = 1
      if c_ff > $c_selected
        set c_selected = "$&c_ff"
      end
    else
      if c_ff > $c_added
        set c_added = "$&c_ff"
      end
    end
  end
end

* print the worst bias of each state, pads open in the selected one
if $bad_state = 0 & $measured = 6
  echo "c_added_ff = $c_added"
  echo "c_selected_ff = $c_selected"
end
.endc
.end
