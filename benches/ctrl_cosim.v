// Trim controller for d_cosim

// vlnggen reorders separate ports, so the controller's pins travel as one vector each way.
module ctrl_cosim (
    input  logic [3:0] pins_in,
    output logic [7:0] pins_out
);

  trim_ctrl ctrl (
      .clk       (pins_in[3]),
      .rst_n     (pins_in[2]),
      .start     (pins_in[1]),
      .hit       (pins_in[0]),
      .inj       (pins_out[7]),
      .trim      (pins_out[6:3]),
      .busy      (pins_out[2]),
      .done      (pins_out[1]),
      .underrange(pins_out[0])
  );

endmodule
