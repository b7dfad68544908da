// small gate netlist
module postherm_cal (cal, clk, cmp, done, eq, half, preset, rst_n, strobe, therm);
 input clk;
 input cmp;
 input rst_n;
 output cal;
 output done;
 output eq;
 output half;
 output preset;
 output strobe;
 output [30:0] therm;

 wire \code[0] ;
 wire n1;
 wire n2;
 wire n_done;

 cell_dff \code[0]$_DFF_ (.Q(\code[0] ),
    .QN(),
    .CLK(clk),
    .D(cmp));
 cell_nand2 u1 (.Y(n1), .A(\code[0] ), .B(rst_n));
 cell_inv u2 (.Y(n2),
    .A(n1));
 /* fill between rows */ cell_fill fill_1 ();
 cell_inv drive_preset (.Y(preset), .A(n2));
 cell_inv drive_cal (.Y(cal), .A(n2));
 cell_inv drive_eq (.Y(eq), .A(n2));
 cell_inv drive_strobe (.Y(strobe), .A(n2));
 cell_inv drive_half (.Y(half), .A(n2));
 cell_inv drive_done (.Y(n_done), .A(n2));
 cell_inv drive_therm_0 (.Y(therm[0]), .A(n1));
 cell_inv drive_therm_1 (.Y(therm[1]), .A(n1));
 cell_inv drive_therm_2 (.Y(therm[2]), .A(n1));
 cell_inv drive_therm_3 (.Y(therm[3]), .A(n1));
 cell_inv drive_therm_4 (.Y(therm[4]), .A(n1));
 cell_inv drive_therm_5 (.Y(therm[5]), .A(n1));
 cell_inv drive_therm_6 (.Y(therm[6]), .A(n1));
 cell_inv drive_therm_7 (.Y(therm[7]), .A(n1));
 cell_inv drive_therm_8 (.Y(therm[8]), .A(n1));
 cell_inv drive_therm_9 (.Y(therm[9]), .A(n1));
 cell_inv drive_therm_10 (.Y(therm[10]), .A(n1));
 cell_inv drive_therm_11 (.Y(therm[11]), .A(n1));
 cell_inv drive_therm_12 (.Y(therm[12]), .A(n1));
 cell_inv drive_therm_13 (.Y(therm[13]), .A(n1));
 cell_inv drive_therm_14 (.Y(therm[14]), .A(n1));
 cell_inv drive_therm_15 (.Y(therm[15]), .A(n1));
 cell_inv drive_therm_16 (.Y(therm[16]), .A(n1));
 cell_inv drive_therm_17 (.Y(therm[17]), .A(n1));
 cell_inv drive_therm_18 (.Y(therm[18]), .A(n1));
 cell_inv drive_therm_19 (.Y(therm[19]), .A(n1));
 cell_inv drive_therm_20 (.Y(therm[20]), .A(n1));
 cell_inv drive_therm_21 (.Y(therm[21]), .A(n1));
 cell_inv drive_therm_22 (.Y(therm[22]), .A(n1));
 cell_inv drive_therm_23 (.Y(therm[23]), .A(n1));
 cell_inv drive_therm_24 (.Y(therm[24]), .A(n1));
 cell_inv drive_therm_25 (.Y(therm[25]), .A(n1));
 cell_inv drive_therm_26 (.Y(therm[26]), .A(n1));
 cell_inv drive_therm_27 (.Y(therm[27]), .A(n1));
 cell_inv drive_therm_28 (.Y(therm[28]), .A(n1));
 cell_inv drive_therm_29 (.Y(therm[29]), .A(n1));
 cell_inv drive_therm_30 (.Y(therm[30]), .A(n1));
 assign done = n_done;
endmodule
