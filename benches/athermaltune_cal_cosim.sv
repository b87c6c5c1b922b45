// athermaltune_cal behind one input vector and one output vector, for ngspice's d_cosim.
// d_cosim maps its node lists big-endian: the first node listed is the highest bit.
`timescale 1ns/1ps

module athermaltune_cal_cosim (
    input  wire [14:0] d_in,
    output wire [3:0]  d_out
);
    athermaltune_cal cal (
        .clk_ref(d_in[14]), .rst_n(d_in[13]), .en(d_in[12]), .div_clk(d_in[11]), .target(d_in[10:4]),
        .force_band(d_in[3]), .band_in(d_in[2:0]), .band(d_out[3:1]), .done(d_out[0]));
endmodule
