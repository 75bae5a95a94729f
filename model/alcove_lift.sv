// Real-number model of the alcove-lift macro, for Icarus (iverilog -g2012).
`timescale 1ns/1ps

module alcove_lift (
    input  wire clk,
    input  wire en,
    input  wire test,
    input  real vref,
    output real vout,
    output real atest,
    output wire trip,
    input  real vdd,
    input  real vccd,
    input  real vss
);

    // PARAMETERS
    // Each can be set as +name=value. The pump, divider and comparator defaults come from the
    // model bench at tt on the extracted pump (doc/model.rst). discharge_tau fits the discharge
    // bench at tt and the two delays the clock generator in the pump bench at tt. The overlap
    // losses stay zero until a run supplies them.
    real stage_res         = 115.5e3;   // ohm, one stage at the 2 MHz characterisation clock
    real stage_gain        = 0.9696;    // open-circuit step of a stage, share of vdd
    real packet_max        = 1.827e-12; // C, most charge a stage moves at one edge
    real node_cap          = 4.676e-12; // F, each of v1 to v5
    real out_cap           = 2.787e-12; // F, pump and divider on vout, beyond the load
    real threshold         = 7.456;     // V, vout-referred trip point with vref at 1.2 V
    real divider_res       = 12.69e6;   // ohm
    real divider_ratio     = 0.1602;    // tap over vout
    real discharge_tau     = 55.0;      // ns, 8.1 V to 0.5 V in 0.153 us
    real load_cap          = 10e-12;    // F
    real load_current      = 2e-9;      // A
    real strobe_delay      = 4.9;       // ns, clk edge to strobe (pump bench at tt)
    real edge_delay        = 61.8;      // ns, clk edge to phase crossing (pump bench at tt)
    real hold_v            = 0.0;       // V
    real overlap_ns        = 0.0;       // ns, > 0 overlap, < 0 non-overlap gap
    real edge_loss_overlap = 0.0;       // C/ns, per stage and edge
    real edge_loss_gap     = 0.0;       // C/ns, per stage and edge

    localparam real HALF_PERIOD = 250e-9;  // s, of the characterisation clock
    localparam real STEP = 5.0;            // ns, output and discharge update
    localparam integer SLICES = 8;
    localparam real REFERENCE = 1.2;       // V, vref at which threshold is given

    // STATE
    real node [0:6];          // vdd, v1 to v5, vout, all above vss
    real moved [1:6];         // charge of each stage at the edge so far
    real slice [1:6];
    real delivered_c = 0.0;   // C into a held output, beyond the divider's draw
    reg  holding = 1'b0;
    reg  latch = 1'b0;        // comparator decision, 1 above target
    reg  strobe_tick = 1'b0;
    reg  edge_tick = 1'b0;
    integer k, m;

    initial begin
        if ($value$plusargs("stage_res=%f", stage_res)) ;
        if ($value$plusargs("stage_gain=%f", stage_gain)) ;
        if ($value$plusargs("packet_max=%f", packet_max)) ;
        if ($value$plusargs("node_cap=%f", node_cap)) ;
        if ($value$plusargs("out_cap=%f", out_cap)) ;
        if ($value$plusargs("threshold=%f", threshold)) ;
        if ($value$plusargs("divider_res=%f", divider_res)) ;
        if ($value$plusargs("divider_ratio=%f", divider_ratio)) ;
        if ($value$plusargs("discharge_tau=%f", discharge_tau)) ;
        if ($value$plusargs("load_cap=%f", load_cap)) ;
        if ($value$plusargs("load_current=%f", load_current)) ;
        if ($value$plusargs("strobe_delay=%f", strobe_delay)) ;
        if ($value$plusargs("edge_delay=%f", edge_delay)) ;
        if ($value$plusargs("overlap_ns=%f", overlap_ns)) ;
        if ($value$plusargs("edge_loss_overlap=%f", edge_loss_overlap)) ;
        if ($value$plusargs("edge_loss_gap=%f", edge_loss_gap)) ;
        holding = $value$plusargs("hold_v=%f", hold_v);

        // A garbled plusarg reads as zero, which no parameter below may be.
        if (!(stage_res > 0.0 && stage_gain > 0.0 && packet_max > 0.0 && node_cap > 0.0 && out_cap >= 0.0
              && threshold > 0.0 && divider_res > 0.0 && divider_ratio > 0.0 && discharge_tau > 0.0
              && load_cap > 0.0 && edge_loss_overlap >= 0.0 && edge_loss_gap >= 0.0))
            $fatal(1, "alcove_lift: a model parameter is zero, negative or unreadable");
        for (k = 0; k <= 6; k = k + 1) node[k] = 0.0;
        if (holding) node[6] = hold_v;
        drive_outputs();
    end

    function real clip(input real value, input real low, input real high);
        clip = value < low ? low : (value > high ? high : value);
    endfunction

    // OUTPUTS
    assign trip = latch;

    task drive_outputs;
        begin
            vout = vss + node[6];
            atest = test === 1'b1 ? vss + divider_ratio * node[6] : 0.0;
        end
    endtask

    always @(test or vss) drive_outputs();

    // CLOCK
    // Each clk edge strobes the comparator and then opens one phase edge. A change at time zero,
    // out of x as a testbench sets its clock, is not an edge.
    always @(clk) begin
        if ((clk === 1'b0 || clk === 1'b1) && $realtime > 0.0) begin
            strobe_tick <= #(strobe_delay) !strobe_tick;
            edge_tick <= #(edge_delay) !edge_tick;
        end
    end

    // COMPARATOR
    // The StrongARM decides at the strobe and its SR latch holds the decision, which gates
    // the phase edge that follows. The latch is cleared while en is low.
    always @(strobe_tick) begin
        if (en === 1'b1)
            latch = node[6] > threshold * (vref - vss) / REFERENCE;
    end

    always @(en) begin
        if (en !== 1'b1) latch = 1'b0;
    end

    // PUMP EDGE
    // Every stage moves (v[k-1] + stage_gain vdd - v[k]) HALF_PERIOD / stage_res at an edge,
    // at most packet_max, the charge that passes before the Favrat pMOS cuts off. The edge is
    // moved in slices so that the nodes settle as the charge moves, because a node holds only
    // about twice the charge that a stage moves per volt, and a single step would ring.
    always @(edge_tick) begin
        if (en === 1'b1 && (holding || !latch))
            pump_edge();
    end

    task pump_edge;
        real lost;
        real supply;
        integer s, n;
        begin
            supply = vdd - vss;
            node[0] = supply;
            for (n = 1; n <= 6; n = n + 1) moved[n] = 0.0;

            for (s = 0; s < SLICES; s = s + 1) begin
                for (n = 1; n <= 6; n = n + 1) begin
                    slice[n] = (node[n-1] + stage_gain * supply - node[n]) * HALF_PERIOD / stage_res / SLICES;
                    slice[n] = clip(slice[n], 0.0, packet_max - moved[n]);
                    moved[n] = moved[n] + slice[n];
                end
                transfer();
            end

            // Overlap or gap losses, charge handed back across each stage
            lost = edge_loss_overlap * (overlap_ns > 0.0 ? overlap_ns : 0.0)
                 + edge_loss_gap * (overlap_ns < 0.0 ? -overlap_ns : 0.0);
            for (n = 1; n <= 6; n = n + 1) begin
                slice[n] = -clip(lost, 0.0, moved[n]);
                moved[n] = moved[n] + slice[n];
            end
            transfer();

            if (holding) delivered_c = delivered_c + moved[6];
        end
    endtask

    task transfer;
        integer n;
        begin
            for (n = 1; n <= 5; n = n + 1)
                node[n] = node[n] + (slice[n] - slice[n+1]) / node_cap;
            if (holding)
                node[6] = hold_v;
            else
                node[6] = node[6] + slice[6] / (load_cap + out_cap);
            drive_outputs();
        end
    endtask

    // OUTPUT LOADS AND DISCHARGE
    // The divider and the load draw on vout between edges. While en is low the discharge
    // switches empty vout and v1 to v5 together.
    initial forever begin
        #(STEP);
        if (en !== 1'b1) begin
            for (m = 1; m <= 5; m = m + 1) node[m] = node[m] * $exp(-STEP / discharge_tau);
            if (!holding) node[6] = node[6] * $exp(-STEP / discharge_tau);
        end else if (!holding) begin
            node[6] = node[6] - (node[6] / divider_res + load_current) * STEP * 1e-9 / (load_cap + out_cap);
            if (node[6] < 0.0) node[6] = 0.0;
        end
        if (holding) begin
            node[6] = hold_v;
            delivered_c = delivered_c - hold_v / divider_res * STEP * 1e-9;
        end
        drive_outputs();
    end

endmodule
