// Self-test sequencer: clk cycles from en rising to the first comparator trip, against pin-set bounds.
`timescale 1ns/1ps

module selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trip,
    input  logic [9:0] low_bound,
    input  logic [9:0] high_bound,
    output logic       done,
    output logic       pass,
    output logic       timeout,
    output logic [9:0] count
);

    // RESET SYNCHRONISER
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end

    // INPUT SYNCHRONISERS
    // en gets a synchroniser like trip's, so both reach the counter with equal latency and the
    // count is the number of clk edges between the raw edges.
    logic en_meta, en_sync, en_last;
    logic trip_meta, trip_sync;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            en_last   <= 1'b0;
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            en_meta   <= en;
            en_sync   <= en_meta;
            en_last   <= en_sync;
            trip_meta <= trip;
            trip_sync <= trip_meta;
        end

    // COUNTER
    logic running;  // a run is open
    logic armed;    // trip has read 0 since the run began

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            running <= 1'b0;
            armed   <= 1'b0;
            count   <= '0;
            done    <= 1'b0;
            pass    <= 1'b0;
            timeout <= 1'b0;
        end else if (!en_sync) begin
            running <= 1'b0;
            armed   <= 1'b0;
        end else if (!en_last) begin
            // The comparator latch can still hold a 1 from before the rise, so the run is
            // armed only once trip has been seen low.
            running <= 1'b1;
            armed   <= !trip_sync;
            count   <= 10'd1;
            done    <= 1'b0;
            pass    <= 1'b0;
            timeout <= 1'b0;
        end else if (running) begin
            if (armed && trip_sync) begin
                running <= 1'b0;
                done    <= 1'b1;
                pass    <= count >= low_bound && count <= high_bound;
            end else if (count == 10'd1023) begin
                running <= 1'b0;
                done    <= 1'b1;
                timeout <= 1'b1;
            end else begin
                count <= count + 10'd1;
                armed <= armed || !trip_sync;
            end
        end

endmodule
