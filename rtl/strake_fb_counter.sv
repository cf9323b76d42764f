// Counter of fb edges inside a window opened and closed from the ref domain.
module strake_fb_counter (
    input  logic       fb,
    input  logic       clear,      // asynchronous, from a ref-domain flop
    input  logic       gate,       // ref domain
    output logic [7:0] count_gray
);

    logic       open;
    logic [7:0] count;
    logic [7:0] count_next;

    // GATE INTO THE FB DOMAIN
    strake_sync #(.WIDTH(1)) gate_sync (
        .clk    (fb),
        .reset_n(!clear),
        .d      (gate),
        .q      (open)
    );

    // SATURATING COUNT
    // The ref domain reads the Gray copy without a handshake, so a read that meets an edge is off by one at most.
    assign count_next = count + 8'd1;

    always_ff @(posedge fb or posedge clear) begin
        if (clear) begin
            count      <= '0;
            count_gray <= '0;
        end else if (open && count != 8'hff) begin
            count      <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

endmodule
