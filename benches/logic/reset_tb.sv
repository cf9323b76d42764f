// Reset test of strake_ctrl that counts unknown output bits before and after the first ref edge.
`timescale 1ns / 1ps

// Icarus cannot hand a string parameter down to an instance, so the table's path comes in as a macro.
`ifndef TRIM_FILE
`define TRIM_FILE "rtl/trim_table.mem"
`endif

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       fb = 1'b0;
    logic       near = 1'b0;
    logic [2:0] addr = '0;
    logic [7:0] wdata = '0;
    logic       we = 1'b0;
    logic [7:0] rdata;
    logic       en;
    logic       fast;
    logic       hold;
    logic [2:0] band;
    logic [3:0] trim;
    logic [1:0] mode;

    int unknowns = 0;

    strake_ctrl #(.TRIM_FILE(`TRIM_FILE)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .near(near), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .en(en), .fast(fast), .hold(hold), .band(band), .trim(trim), .mode(mode)
    );

    // COUNT UNKNOWN BITS
    // rdata is counted at every address, so each register's reset value is covered.
    task automatic check(input string moment);
        logic [12:0] outputs;
        int          found = 0;

        outputs = {en, fast, hold, band, trim, mode};
        for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) found++;
        for (int a = 0; a < 8; a++) begin
            addr = 3'(a);
            #1;
            for (int i = 0; i < 8; i++) if ($isunknown(rdata[i])) found++;
        end
        addr = '0;
        $display("unknown bits %0d: %s (en %b fast %b hold %b band %b trim %b mode %b)", found, moment, en, fast,
                 hold, band, trim, mode);
        unknowns += found;
    endtask

    initial begin
        rst_n = 1'b0;
        #5 check("reset asserted, before the first ref edge");

        ref_clk = 1'b1;
        #5 check("reset asserted, after the first ref edge");
        ref_clk = 1'b0;
        #5 rst_n = 1'b1;

        #5 check("reset released, before the next ref edge");
        repeat (3) begin
            ref_clk = 1'b1;
            #10 ref_clk = 1'b0;
            #10;
        end
        check("reset released, after three ref edges");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
