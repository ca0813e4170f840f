// ngspice d_cosim wrapper of tamseq
// The shim passes a port as one 32-bit VPI word, so the outputs are split in two ports.
// ngspice lists each port's bits MSB first, inputs before outputs.

`timescale 1ns / 1ps

module tamseq_cosim (
    input  logic [12:0] pins_in,
    output logic [31:0] rows_out,
    output logic [27:0] misc_out
);

    tamseq sequencer (
        .clk     (pins_in[0]),
        .rst_n   (pins_in[1]),
        .frame   (pins_in[2]),
        .test    (pins_in[3]),
        .data    (pins_in[11:4]),
        .cmp     (pins_in[12]),
        .wr      (rows_out[15:0]),
        .sel     (rows_out[31:16]),
        .code    (misc_out[7:0]),
        .az      (misc_out[8]),
        .em      (misc_out[9]),
        .cmp_clk (misc_out[10]),
        .flags   (misc_out[26:11]),
        .done    (misc_out[27])
    );

endmodule
