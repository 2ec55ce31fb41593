`timescale 1ps / 1ps

// Real-number model of the analog core: the rings, the selector, the slicer and its toggle.
// The selected ring runs at f = f0 (1 - sum of s dV x / 100) over the traps that sit on it, where x is a
// trap's state, switched by a seeded telegraph source with exponential capture and emission times.
// count_clk toggles once per ring period, so it runs at f / 2 like the toggle flip-flop. The next toggle
// is scheduled from the ring's phase and is scheduled again whenever a trap switches or a control moves,
// so a window costs one event per edge and none in between.
module homtrap_model #(
    parameter int RINGS = 3,
    parameter int TRAPS = 2
) (
    input  logic [RINGS-1:0] en,
    input  logic [RINGS-1:0] sel,
    input  logic             clear,
    output logic             count_clk
);

    // ring parameters, set by the testbench through set_ring
    real f0_mhz   [RINGS];
    real start_ns [RINGS];

    // trap parameters and states, set through set_trap
    int              trap_ring   [TRAPS];
    real             sensitivity [TRAPS];  // percent per mV at the stage that holds the trap
    real             step_mv     [TRAPS];
    real             capture_ns  [TRAPS];  // mean dwell while empty
    real             emission_ns [TRAPS];  // mean dwell while captured
    logic            captured    [TRAPS];
    logic            switching   [TRAPS];
    int unsigned     settings    [TRAPS];  // set_trap calls, so a pending dwell can see it was replaced
    longint unsigned random      [TRAPS];

    // edge schedule
    int     running;       // ring whose edges reach count_clk, or -1
    real    phase;         // share of a period since the last edge
    real    edges_per_ps;
    longint updated_ps;
    real    due_exact_ps;
    longint due_ps;

    // edge record
    longint unsigned rising_edges;
    longint unsigned trap_switches;

    initial begin
        count_clk     = 1'b0;
        running       = -1;
        phase         = 0.0;
        edges_per_ps  = 0.0;
        updated_ps    = 0;
        due_exact_ps  = 0.0;
        due_ps        = -1;
        rising_edges  = 0;
        trap_switches = 0;
        for (int r = 0; r < RINGS; r++) begin
            f0_mhz[r]   = 0.0;
            start_ns[r] = 0.0;
        end
        for (int t = 0; t < TRAPS; t++) begin
            trap_ring[t]   = -1;
            sensitivity[t] = 0.0;
            step_mv[t]     = 0.0;
            capture_ns[t]  = 0.0;
            emission_ns[t] = 0.0;
            captured[t]    = 1'b0;
            switching[t]   = 1'b0;
            settings[t]    = 0;
            random[t]      = 64'd1;
        end
    end

    // configuration
    task automatic set_ring(input int ring, input real mhz, input real start);
        f0_mhz[ring]   = mhz;
        start_ns[ring] = start;
    endtask

    // A mean dwell of 0 holds the trap in its given state. Any dwell still pending is dropped.
    task automatic set_trap(input int trap, input int ring, input real percent_per_mv, input real mv,
                            input real mean_capture_ns, input real mean_emission_ns,
                            input logic is_captured, input longint unsigned seed);
        trap_ring[trap]   = ring;
        sensitivity[trap] = percent_per_mv;
        step_mv[trap]     = mv;
        capture_ns[trap]  = mean_capture_ns;
        emission_ns[trap] = mean_emission_ns;
        captured[trap]    = is_captured;
        random[trap]      = seed;
        switching[trap]   = (mean_capture_ns > 0.0) && (mean_emission_ns > 0.0);
        settings[trap]    = settings[trap] + 1;
        retime();
    endtask

    // f = f0 (1 - sum of s dV x / 100)
    function automatic real ring_edges_per_ps(input int ring);
        real slowdown_pct = 0.0;
        for (int t = 0; t < TRAPS; t++)
            if (trap_ring[t] == ring && captured[t]) slowdown_pct += sensitivity[t] * step_mv[t];
        return f0_mhz[ring] * 1.0e-6 * (1.0 - slowdown_pct / 100.0);
    endfunction

    // the ring that reaches the slicer, or -1
    function automatic int selected_ring();
        if (clear) return -1;
        for (int r = 0; r < RINGS; r++)
            if (en[r] && sel[r]) return r;
        return -1;
    endfunction

    // Each call sets a new due time and forks a wait for it. A wait that wakes to find another
    // due time was made stale by a later call and does nothing. The forked block reads module
    // variables only, because Icarus reuses a returned task's frame. Due times are whole
    // picoseconds, and the rounding is carried in the phase, so it never accumulates.
    task automatic schedule();
        if (running >= 0 && edges_per_ps > 0.0) begin
            due_exact_ps = real'($time) + (1.0 - phase) / edges_per_ps;
            due_ps       = longint'(due_exact_ps);
            fork
                begin
                    #(due_ps - $time);
                    if (running >= 0 && $time == due_ps) edge_due();
                end
            join_none
        end else begin
            due_ps = -1;
        end
    endtask

    task automatic edge_due();
        count_clk = ~count_clk;
        if (count_clk) rising_edges = rising_edges + 1;
        phase      = (real'($time) - due_exact_ps) * edges_per_ps;
        updated_ps = $time;
        schedule();
    endtask

    // Phase runs on at the old frequency up to now, then the new one takes over.
    task automatic retime();
        if (running >= 0) begin
            phase        += real'($time - updated_ps) * edges_per_ps;
            edges_per_ps = ring_edges_per_ps(running);
        end
        updated_ps = $time;
        schedule();
    endtask

    // controls from the logic
    // A ring that starts reaches its first edge after its start delay, which the phase
    // carries as 1 - start f, below zero where the delay is longer than a period.
    always @(en or sel or clear) begin
        int ring;

        ring = selected_ring();
        if (clear) count_clk = 1'b0;
        if (ring != running) begin
            running    = ring;
            updated_ps = $time;
            if (ring >= 0) begin
                edges_per_ps = ring_edges_per_ps(ring);
                phase        = 1.0 - start_ns[ring] * 1000.0 * edges_per_ps;
            end
            schedule();
        end
    end

    // telegraph sources
    // splitmix64 gives the same dwell sequence for a seed in every simulator.
    function automatic real uniform(input int trap);
        longint unsigned z;
        random[trap] = random[trap] + 64'h9E3779B97F4A7C15;
        z = random[trap];
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // A dwell ends early, with no switch, when set_trap is called during it.
    for (genvar t = 0; t < TRAPS; t++) begin : telegraph
        always begin
            real         mean_ns;
            longint      dwell_ps;
            int unsigned setting;

            wait (switching[t]);
            setting  = settings[t];
            mean_ns  = captured[t] ? emission_ns[t] : capture_ns[t];
            dwell_ps = longint'(-mean_ns * 1000.0 * $ln(uniform(t)));
            fork
                #(dwell_ps);
                wait (settings[t] != setting);
            join_any
            disable fork;
            if (settings[t] == setting) begin
                captured[t]   = ~captured[t];
                trap_switches = trap_switches + 1;
                if (trap_ring[t] == running) retime();
            end
        end
    end

endmodule
