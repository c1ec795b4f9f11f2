// lithe_seq as one input and one output vector for ngspice's d_cosim
`timescale 1ns / 1ps

// Bit i is the i-th node of the d_cosim port lists, because the vectors are declared [0:N].
// inputs:  CLK EN TM0 TM1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CKSEL RI0 RI1 OSC
// outputs: BGEN BGENB S1 S1B S2 S2B G GB SEL1 SEL1B SEL2 SEL2B EN ENB
//          TRIM0 TRIMB0 TRIM1 TRIMB1 TRIM2 TRIMB2 TRIM3 TRIMB3 TRIM4 TRIMB4 TRIM5 TRIMB5
//          OSCEN OSCENB
module lithe_seq_cosim (
    input  logic [0:13] in_bits,
    output logic [0:27] out_bits
);

  logic [5:0] trim, trim_b;

  lithe_seq sequencer (
      .CLK      (in_bits[0]),
      .EN       (in_bits[1]),
      .TM       ({in_bits[3], in_bits[2]}),
      .TRIM     ({in_bits[9], in_bits[8], in_bits[7], in_bits[6], in_bits[5], in_bits[4]}),
      .CKSEL    (in_bits[10]),
      .RI       ({in_bits[12], in_bits[11]}),
      .OSC      (in_bits[13]),
      .BG_EN    (out_bits[0]),
      .BG_ENB   (out_bits[1]),
      .S1       (out_bits[2]),
      .S1B      (out_bits[3]),
      .S2       (out_bits[4]),
      .S2B      (out_bits[5]),
      .G        (out_bits[6]),
      .GB       (out_bits[7]),
      .SEL1     (out_bits[8]),
      .SEL1B    (out_bits[9]),
      .SEL2     (out_bits[10]),
      .SEL2B    (out_bits[11]),
      .EN_OUT   (out_bits[12]),
      .EN_OUTB  (out_bits[13]),
      .TRIM_OUT (trim),
      .TRIM_OUTB(trim_b),
      .OSCEN    (out_bits[26]),
      .OSCENB   (out_bits[27])
  );

  for (genvar i = 0; i < 6; i++) begin : trim_pair
    assign out_bits[14 + 2 * i] = trim[i];
    assign out_bits[15 + 2 * i] = trim_b[i];
  end

endmodule
