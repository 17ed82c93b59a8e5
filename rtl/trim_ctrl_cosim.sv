// Trim controller for d_cosim

`timescale 1ns / 1ps

// The ngspice shim reorders scalar ports, so every signal travels in one of two vectors.
module trim_ctrl_cosim (
  input  logic [4:0]  inputs,
  output logic [21:0] outputs
);

  logic       pol;
  logic [4:0] coarse;
  logic [4:0] fine;
  logic       half;
  logic       sel_cp;
  logic       sel_cn;
  logic       sel_fp;
  logic       sel_fn;
  logic       cds_rst;
  logic       amp_rst;
  logic       strobe;
  logic       cmp_en;
  logic       done;
  logic       fault;

  trim_ctrl ctrl (
    .clk    (inputs[4]),
    .rst_n  (inputs[3]),
    .en     (inputs[2]),
    .mod    (inputs[1]),
    .cmp    (inputs[0]),
    .pol    (pol),
    .coarse (coarse),
    .fine   (fine),
    .half   (half),
    .sel_cp (sel_cp),
    .sel_cn (sel_cn),
    .sel_fp (sel_fp),
    .sel_fn (sel_fn),
    .cds_rst(cds_rst),
    .amp_rst(amp_rst),
    .strobe (strobe),
    .cmp_en (cmp_en),
    .done   (done),
    .fault  (fault)
  );

  assign outputs = {pol, coarse, fine, half, sel_cp, sel_cn, sel_fp, sel_fn,
                    cds_rst, amp_rst, strobe, cmp_en, done, fault};

endmodule
