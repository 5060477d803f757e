// d_cosim takes one input and one output vector, since vlnggen reorders separate ports.
// Its node lists map to the vector bits most significant first.
module sequencer_cosim (
    input  logic [3:0]  pins_in,
    output logic [15:0] pins_out
);

  logic amp_a, in_a, hold, dp, dn, valid, digit_error;
  logic [8:0] code;

  sequencer core (
      .clk  (pins_in[3]),
      .rst_n(pins_in[2]),
      .dhi  (pins_in[1]),
      .dlo  (pins_in[0]),
      .amp_a(amp_a),
      .in_a (in_a),
      .hold (hold),
      .dp   (dp),
      .dn   (dn),
      .code (code),
      .valid(valid),
      .digit_error(digit_error)
  );

  assign pins_out = {amp_a, in_a, hold, dp, dn, valid, digit_error, code};

endmodule
