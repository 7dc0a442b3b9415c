// Calibration controller for d_cosim
`timescale 1ns/1ps

// The macro reaches the controller through one input vector and one output
// vector, which ostra_cal_cosim.cpp passes to d_cosim bit by bit. The first
// node of each list in the macro is the most significant bit.
module ostra_cal_cosim (
  input  logic [18:0] inputs,
  output logic [6:0]  outputs
);

  ostra_cal calibration (
    .clock      (inputs[18]),
    .rst_n      (inputs[17]),
    .pd         (inputs[16]),
    .cal_en     (inputs[15]),
    .load       (inputs[14]),
    .load_code  (inputs[13:8]),
    .dout       (inputs[7:2]),
    .flag       (inputs[1]),
    .flag_early (inputs[0]),
    .delay_code (outputs[6:1]),
    .dither     (outputs[0])
  );

endmodule
