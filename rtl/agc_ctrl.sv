// Gain controller of the agc mode. g is loaded from a[2:0] after the reset
// release, falls to ceil(g/2) on a hi detection after the hold-off and rises by
// one after 64 ticks without a lo detection, always within 1 to a[2:0]. Every
// change of g is a step, and clear and restart are high for the tick period
// after it. clear is also high for one tick after a latch reads set, and once
// more when the hold-off ends, on the tick after done is seen.

module agc_ctrl (
    input  logic       tick,
    input  logic       rst_n,
    input  logic [2:0] a,
    input  logic       hi,
    input  logic       lo,
    input  logic       done,
    output logic [2:0] g,
    output logic       clear,
    output logic       restart,
    output logic       ready
);

    localparam int SILENT_TICKS = 64;

    // Every flop is cleared directly by rst_n. Only its release is synchronised,
    // and apart from the synchronisers every flop holds its reset value until
    // released rises.

    // reset release
    logic [1:0] reset_sync;
    logic released;

    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign released = reset_sync[1];

    // ceiling synchroniser
    // A word sampled while its bits change is never used. g follows a[2:0] only
    // once two successive samples agree.
    logic [1:0][2:0] a_sync;
    logic a_steady;
    logic [2:0] ceiling;

    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n) a_sync <= '0;
        else a_sync <= {a_sync[0], a};

    assign a_steady = a_sync[0] == a_sync[1];
    assign ceiling = a_sync[1];

    // detector and timer synchronisers
    // The second stage is emptied on the tick a clear is issued and on the next,
    // because the two samples it would take were made before the latches were
    // cleared. done is emptied around a restart likewise, so a done left from
    // the last hold-off is never seen.
    logic [1:0] hi_sync;
    logic [1:0] lo_sync;
    logic [1:0] done_sync;
    logic clear_next;
    logic step;

    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n) begin
            hi_sync <= '0;
            lo_sync <= '0;
            done_sync <= '0;
        end else begin
            hi_sync <= {hi_sync[0] & ~(clear_next | clear), hi};
            lo_sync <= {lo_sync[0] & ~(clear_next | clear), lo};
            done_sync <= {done_sync[0] & ~(step | restart), done};
        end

    // next gain
    logic load;
    logic holdoff;
    logic over;
    logic below;
    logic attack;
    logic rise;
    logic [5:0] silent_count;
    logic [2:0] halved;

    assign load = released && !ready && !restart && a_steady;
    assign over = a_steady && g > ceiling;
    assign below = a_steady && g < ceiling;
    assign attack = hi_sync[1] && !holdoff && g > 3'd1;
    assign rise = below && (g == '0 || (!lo_sync[1] && silent_count == 6'(SILENT_TICKS - 1)));
    assign halved = (g >> 1) + {2'b0, g[0]};

    assign step = ready ? over || attack || rise : load;

    // A clear already high has emptied the latches and synchronisers up to this
    // edge, so it is never stretched into a second tick.
    assign clear_next = !clear
                        && (step || (ready && (hi_sync[1] || lo_sync[1])) || (holdoff && done_sync[1]));

    // gain and handshakes
    // g = 0 takes the ceiling, so the reset load and the end of a mute are alike.
    // ready rises a tick after the load, so word_mux changes over between two
    // equal words.
    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n) begin
            g <= '0;
            ready <= 1'b0;
            clear <= 1'b0;
            restart <= 1'b0;
        end else begin
            if (step) begin
                if (over || g == '0) g <= ceiling;
                else if (attack) g <= halved;
                else g <= g + 3'd1;
            end
            if (restart) ready <= 1'b1;
            clear <= clear_next;
            restart <= step;
        end

    // hold-off
    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n) holdoff <= 1'b0;
        else if (step) holdoff <= 1'b1;
        else if (done_sync[1]) holdoff <= 1'b0;

    // silence count
    // The count wraps when g already sits at the ceiling.
    always_ff @(posedge tick or negedge rst_n)
        if (!rst_n) silent_count <= '0;
        else if (step || lo_sync[1]) silent_count <= '0;
        else if (ready) silent_count <= silent_count + 6'd1;

endmodule
