`timescale 1ns/1ps
module tune_logic_cosim(input wire [14:0] in, output wire [8:0] out);

  // in = {clk, rst_n, auto_mode, range_high, osc, code_pins[5:0], trim[3:0]}
  // out = {code[5:0], master_en, beta_sel, locked}
  tune_logic logic_core (
    .clk(in[14]),
    .rst_n(in[13]),
    .auto_mode(in[12]),
    .range_high(in[11]),
    .osc(in[10]),
    .code_pins(in[9:4]),
    .trim(in[3:0]),
    .code(out[8:3]),
    .master_en(out[2]),
    .beta_sel(out[1]),
    .locked(out[0])
  );

endmodule
