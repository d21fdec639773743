module garf16x8 (CLK,
    RA,
    RD);
 input CLK;
 input [3:0] RA;
 output [7:0] RD;

 wire [3:0] group_enable;
 wire [3:0] group_select_n;
 wire [7:0] local_line0;
 wire [7:0] output_line;

 garbuf_2 group0_driver0 (.A(local_line0[0]),
    .E(group_enable[0]),
    .Z(output_line[0]));
 garbuf_2 group0_driver1 (.A(local_line0[1]),
    .E(group_enable[0]),
    .Z(output_line[1]));
 garbuf_2 group0_driver2 (.A(local_line0[2]),
    .E(group_enable[0]),
    .Z(output_line[2]));
 garbuf_2 group0_driver3 (.A(local_line0[3]),
    .E(group_enable[0]),
    .Z(output_line[3]));
 garbuf_2 group0_driver4 (.A(local_line0[4]),
    .E(group_enable[0]),
    .Z(output_line[4]));
 garbuf_2 group0_driver5 (.A(local_line0[5]),
    .E(group_enable[0]),
    .Z(output_line[5]));
 garbuf_2 group0_driver6 (.A(local_line0[6]),
    .E(group_enable[0]),
    .Z(output_line[6]));
 garbuf_2 group0_driver7 (.A(local_line0[7]),
    .E(group_enable[0]),
    .Z(output_line[7]));
 sg13g2_inv_4 group0_enable (.A(group_select_n[0]),
    .Y(group_enable[0]));
endmodule
