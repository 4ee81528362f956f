`timescale 1ns/1ps

// vref_seq with one input and one output vector, because Verilator's model for d_cosim
// reorders named ports
module vref_seq_pins (
    input  logic [8:0]  pins_in,
    output logic [13:0] pins_out
);

  // bit map of both vectors
  vref_seq sequencer (
      .clk      (pins_in[8]),
      .rst_n    (pins_in[7]),
      .enable   (pins_in[6]),
      .fast_mode(pins_in[5]),
      .trim     (pins_in[4:1]),
      .bias_ok  (pins_in[0]),
      .en       (pins_out[13]),
      .fast     (pins_out[12]),
      .trim_q   (pins_out[11:8]),
      .p1       (pins_out[7]),
      .p1e      (pins_out[6]),
      .p1y      (pins_out[5]),
      .p2       (pins_out[4]),
      .hold     (pins_out[3]),
      .i8       (pins_out[2]),
      .i1       (pins_out[1]),
      .valid    (pins_out[0])
  );

endmodule
