// SAR controller for d_cosim

// Pack the ports into words of at most 32 bits, because the shim of
// ngspice tests each output bit with a 32-bit int shift. The generated
// header lists the ports by width (status, drvp, drvn), and the node lists
// of the deck follow that order.
module sar_cosim (
  input  logic [2:0]  inputs,
  output logic [13:0] status,
  output logic [31:0] drvp,
  output logic [31:0] drvn
);

  logic sample, compare, valid, swap;
  logic [9:0] code;

  sar_controller controller (
    .CLK     (inputs[2]),
    .RST_N   (inputs[1]),
    .COMP    (inputs[0]),
    .SAMPLE  (sample),
    .COMPARE (compare),
    .DRVP    (drvp),
    .DRVN    (drvn),
    .CODE    (code),
    .VALID   (valid),
    .SWAP    (swap)
  );

  assign status = {sample, compare, valid, swap, code};

endmodule
