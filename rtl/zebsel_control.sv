// zebsel conversion control

module zebsel_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       c0,
    input  logic       c1,
    input  logic       c2,
    input  logic       f0,
    input  logic       f1,
    input  logic       f2,
    output logic       sample,
    output logic       cstrobe,
    output logic       fstrobe,
    output logic [3:0] dout,
    output logic       drdy
);

    logic       reset_meta;
    logic       reset_sync_n;
    logic       phase_a;
    logic       phase_b;
    logic       phase_c;
    logic       late_b;
    logic       late_c;
    logic       take_coarse;
    logic       take_fine;
    logic [1:0] coarse_code;
    logic [1:0] fine_code;
    logic [1:0] coarse_held;
    logic       load;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // step the one-hot sequencer
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            phase_a <= 1'b1;
            phase_b <= 1'b0;
            phase_c <= 1'b0;
        end else begin
            phase_a <= ~(phase_a | phase_b);
            phase_b <= phase_a;
            phase_c <= phase_b;
        end
    end

    // Capture B and C on the falling edge. Each strobe then combines two
    // registers whose edges are half a cycle apart, so it cannot glitch.
    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            late_b <= 1'b0;
            late_c <= 1'b0;
        end else begin
            late_b <= phase_b;
            late_c <= phase_c;
        end
    end

    // drive phases
    // The coarse strobe stays high to the end of C, so the coarse StrongARM
    // outputs hold the done signal that keeps the fine taps connected. Its two
    // terms overlap by half a cycle, so the OR cannot glitch.
    assign sample  = phase_a;
    assign cstrobe = late_b | phase_c;
    assign fstrobe = phase_c & late_c;

    // decode comparators
    assign coarse_code = {c1, c1 ? c2 : c0};
    assign fine_code = {f1, f1 ? f2 : f0};

    // Take the coarse bits at the end of the next A, before the next coarse
    // strobe starts, and the fine bits at the end of the next B. At the slow
    // corner the fine decisions reach the logic after the end of A, and their
    // SR latches hold them until the next fine strobe.
    // The two steps follow phase_c through flops of their own, so that the
    // phase outputs keep their load. Both are clear until a C phase has
    // followed reset release, so no load passes on comparator states latched
    // before the reset.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            take_coarse <= 1'b0;
            take_fine   <= 1'b0;
            coarse_held <= 2'd0;
        end else begin
            take_coarse <= phase_c;
            take_fine   <= take_coarse;
            if (take_coarse)
                coarse_held <= coarse_code;
        end
    end

    // load output register
    // An upset sequencer state can hold C for two cycles, and skipping the
    // load after a drdy keeps drdy one cycle wide.
    assign load = take_fine & ~drdy;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            dout <= 4'd0;
            drdy <= 1'b0;
        end else begin
            drdy <= load;
            if (load)
                dout <= {coarse_held, fine_code};
        end
    end

endmodule
