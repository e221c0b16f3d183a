// SAR controller for d_cosim

// Pack the ports into words of at most 32 bits, because the shim of
// ngspice tests each output bit with a 32-bit int shift. The generated
// header lists the ports by width (status and calibration, then drvp and
// drvn), and the node lists of the deck follow that order.
module sar_cosim (
  input  logic [3:0]  inputs,
  output logic [15:0] status,
  output logic [8:0]  calibration,
  output logic [31:0] drvp,
  output logic [31:0] drvn
);

  logic sample, compare, valid, swap, cal_done, cal_range;
  logic [11:0] code;
  logic [6:0] trim;

  sar_controller controller (
    .CLK       (inputs[3]),
    .RST_N     (inputs[2]),
    .COMP      (inputs[1]),
    .CAL       (inputs[0]),
    .SAMPLE    (sample),
    .COMPARE   (compare),
    .DRVP      (drvp),
    .DRVN      (drvn),
    .CODE      (code),
    .VALID     (valid),
    .SWAP      (swap),
    .TRIM      (trim),
    .CAL_DONE  (cal_done),
    .CAL_RANGE (cal_range)
  );

  assign status = {sample, compare, valid, swap, code};
  assign calibration = {cal_done, cal_range, trim};

endmodule
