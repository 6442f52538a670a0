// Co-simulation shell of the SAR for ngspice d_cosim, which wants one input and one output vector.
`timescale 1ns / 1ps
module kerquad_sar_cosim (
    input  logic [4:0]  in_bits,   // {decision, bias_ok, en, rst_n, clk}
    output logic [20:0] out_bits   // {xtrim_half, trim_half, ref_neg, ref_pos, xtrim[5:0], ready, strobe, swap, cal, core_en, trim[5:0]}
);
  kerquad_sar sar (
      .clk     (in_bits[0]),
      .rst_n   (in_bits[1]),
      .en      (in_bits[2]),
      .bias_ok (in_bits[3]),
      .decision(in_bits[4]),
      .trim    (out_bits[5:0]),
      .core_en (out_bits[6]),
      .cal     (out_bits[7]),
      .swap    (out_bits[8]),
      .strobe  (out_bits[9]),
      .ready   (out_bits[10]),
      .xtrim   (out_bits[16:11]),
      .ref_pos (out_bits[17]),
      .ref_neg (out_bits[18]),
      .trim_half  (out_bits[19]),
      .xtrim_half (out_bits[20])
  );
endmodule
