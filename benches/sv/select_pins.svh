// Select outputs of the bbm and vdd_first wrappers on their d_cosim pins: SEL1 on pins 0 to 31,
// SEL2 on pins 32 to 35 and BUSY on pin 36. Include inside a wrapper that declares sel1, sel2,
// busy, out_vec0 [0:31] and out_vec1 [32:...].
for (genvar i = 0; i < 32; i++) begin : g_select_pin
  assign out_vec0[i] = sel1[i];
end
for (genvar i = 0; i < 4; i++) begin : g_group_pin
  assign out_vec1[32 + i] = sel2[i];
end
assign out_vec1[36] = busy;
