// ============================================================================
// piccolo_drive.sv : real-number model of the piccolo-drive driver
// ============================================================================

`timescale 1ps / 1ps

// ----------------------------------------------------------------------------
// Feedback network
// ----------------------------------------------------------------------------
// Rin from IN and Rf from OUT meet at INN, which carries gm1's input
// capacitance. OUT is taken from the previous step, so the loop sees one
// step of delay.
module piccolo_rfb #(
    parameter int  STEP = 1000,
    parameter real RIN  = 10.0e3,
    parameter real RF   = 10.0e3,
    parameter real CIN  = 0.23e-12
) (
    input  real IN,
    input  real OUT,
    output real INN
);
    real dt;
    real level;

    initial begin
        dt    = STEP * 1.0e-12;
        level = 0.0;
        INN   = 0.0;
    end

    always #(STEP) begin
        level = (level * CIN / dt + IN / RIN + OUT / RF) / (CIN / dt + 1.0 / RIN + 1.0 / RF);
        INN  <= level;
    end
endmodule

// ----------------------------------------------------------------------------
// Amplifier without its feedback resistors
// ----------------------------------------------------------------------------
// Nodes, as deviations from the operating point: O1, O2, OUT, the inner
// node of each damping segment (GmD in series with its blocking capacitance),
// and two states each for O2 and OUT seen through the class-AB control's
// pole pair.
// Every STEP the network C dv/dt + G v = b u is advanced by backward Euler,
// v(n) = P v(n-1) + q u(n), with P and q rebuilt whenever SEG or RNG moves.
module piccolo_amp #(
    parameter int  STEP                = 1000,
    parameter int  SEED                = 1,

    // load on OUT, returned to mid-rail, and the feedback network's share
    parameter real RLOAD               = 32.0,
    parameter real CLOAD               = 100.0e-12,
    parameter real RFEEDBACK           = 20.0e3,

    // compensation as drawn: CC1 from O1 to OUT, CCX switched in for the
    // line-out range, CO1 from O1 to VSS, CD2 from OUT to O2
    parameter real CC1                 = 4.4e-12,
    parameter real CCX                 = 3.2e-12,
    parameter real CO1                 = 0.0,
    parameter real CD2                 = 55.0e-15,

    // stages, headphone range
    parameter real GM1_HEADPHONE       = 110.0e-6,
    parameter real GM2_HEADPHONE       = 1.83e-3,
    parameter real GO1_HEADPHONE       = 46.1e-9,
    parameter real GO2_HEADPHONE       = 49.8e-6,
    parameter real CO1N_HEADPHONE      = 50.7e-15,
    parameter real CO2_HEADPHONE       = 94.1e-15,
    parameter real CF2_HEADPHONE       = 0.0,

    // stages, line-out range
    parameter real GM1_LINE            = 79.0e-6,
    parameter real GM2_LINE            = 866.0e-6,
    parameter real GO1_LINE            = 34.1e-9,
    parameter real GO2_LINE            = 27.8e-6,
    parameter real CO1N_LINE           = 48.9e-15,
    parameter real CO2_LINE            = 92.1e-15,
    parameter real CF2_LINE            = 0.0,

    // classab with gm3, O2 to OUT, per entry of the two-port (IN at O2, REV
    // from OUT to O2, FWD from O2 to OUT, OUT at OUT): a direct part G + sC,
    // and a part through the class-AB control, (R0 + s R1) / D(s) with
    // D = 1 + s / (w0 Q) + s^2 / w0^2 and w0 = 2 pi AB_F0
    parameter real AB_F0_HEADPHONE     = 4.15e6,
    parameter real AB_Q_HEADPHONE      = 0.462,
    parameter real Y3IN_G_HEADPHONE    = 93.3e-6,
    parameter real Y3IN_C_HEADPHONE    = 920.0e-15,
    parameter real Y3REV_G_HEADPHONE   = 1.97e-6,
    parameter real Y3REV_C_HEADPHONE   = -72.5e-15,
    parameter real Y3FWD_G_HEADPHONE   = 14.7e-3,
    parameter real Y3FWD_C_HEADPHONE   = -6.72e-12,
    parameter real Y3OUT_G_HEADPHONE   = 1.26e-3,
    parameter real Y3OUT_C_HEADPHONE   = 1.2e-12,
    parameter real AB_IN_R0_HEADPHONE  = -42.2e-6,
    parameter real AB_IN_R1_HEADPHONE  = -2.03e-12,
    parameter real AB_REV_R0_HEADPHONE = -4.97e-6,
    parameter real AB_REV_R1_HEADPHONE = -213.0e-15,
    parameter real AB_FWD_R0_HEADPHONE = 2.72e-3,
    parameter real AB_FWD_R1_HEADPHONE = 318.0e-12,
    parameter real AB_OUT_R0_HEADPHONE = -440.0e-6,
    parameter real AB_OUT_R1_HEADPHONE = 2.25e-12,
    parameter real AB_F0_LINE          = 1.37e6,
    parameter real AB_Q_LINE           = 0.439,
    parameter real Y3IN_G_LINE         = 15.4e-6,
    parameter real Y3IN_C_LINE         = 902.0e-15,
    parameter real Y3REV_G_LINE        = 570.0e-9,
    parameter real Y3REV_C_LINE        = -75.8e-15,
    parameter real Y3FWD_G_LINE        = 4.01e-3,
    parameter real Y3FWD_C_LINE        = -417.0e-15,
    parameter real Y3OUT_G_LINE        = 354.0e-6,
    parameter real Y3OUT_C_LINE        = 809.0e-15,
    parameter real AB_IN_R0_LINE       = 2.83e-6,
    parameter real AB_IN_R1_LINE       = -169.0e-15,
    parameter real AB_REV_R0_LINE      = -1.36e-6,
    parameter real AB_REV_R1_LINE      = -191.0e-15,
    parameter real AB_FWD_R0_LINE      = 1.46e-3,
    parameter real AB_FWD_R1_LINE      = 78.0e-12,
    parameter real AB_OUT_R0_LINE      = -121.0e-6,
    parameter real AB_OUT_R1_LINE      = -2.64e-12,

    // damping network at O2 per class: series GmD and blocking time
    // constant, then the cell's own conductance and capacitance
    parameter real GD0_HEADPHONE       = 104.0e-6,
    parameter real GD1_HEADPHONE       = 33.2e-6,
    parameter real GD2_HEADPHONE       = 10.3e-6,
    parameter real GD3_HEADPHONE       = 3.29e-6,
    parameter real TD0_HEADPHONE       = 194.0e-9,
    parameter real TD1_HEADPHONE       = 192.0e-9,
    parameter real TD2_HEADPHONE       = 195.0e-9,
    parameter real TD3_HEADPHONE       = 201.0e-9,
    parameter real GP0_HEADPHONE       = 650.0e-9,
    parameter real GP1_HEADPHONE       = 255.0e-9,
    parameter real GP2_HEADPHONE       = 89.3e-9,
    parameter real GP3_HEADPHONE       = 34.3e-9,
    parameter real CP0_HEADPHONE       = 255.0e-15,
    parameter real CP1_HEADPHONE       = 125.0e-15,
    parameter real CP2_HEADPHONE       = 83.7e-15,
    parameter real CP3_HEADPHONE       = 74.6e-15,
    parameter real GD0_LINE            = 51.1e-6,
    parameter real GD1_LINE            = 16.3e-6,
    parameter real GD2_LINE            = 5.07e-6,
    parameter real GD3_LINE            = 1.61e-6,
    parameter real TD0_LINE            = 392.0e-9,
    parameter real TD1_LINE            = 389.0e-9,
    parameter real TD2_LINE            = 392.0e-9,
    parameter real TD3_LINE            = 410.0e-9,
    parameter real GP0_LINE            = 368.0e-9,
    parameter real GP1_LINE            = 141.0e-9,
    parameter real GP2_LINE            = 50.1e-9,
    parameter real GP3_LINE            = 18.2e-9,
    parameter real CP0_LINE            = 247.0e-15,
    parameter real CP1_LINE            = 119.0e-15,
    parameter real CP2_LINE            = 80.4e-15,
    parameter real CP3_LINE            = 71.6e-15,

    // output array limits, quiescent current, input offset and noise
    parameter real IOUT_MAX            = 15.6e-3,
    parameter real HEADROOM            = 0.31,
    parameter real IQ_HEADPHONE        = 0.883e-3,
    parameter real IQ_LINE             = 0.294e-3,
    parameter real OFFSET              = 0.0,
    parameter real NOISE_DENSITY       = 0.0
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VREF,
    input  real  INN,
    output real  OUT,
    input  logic CLK,
    input  logic RST_N,
    input  logic LC0,
    input  logic LC1,
    input  logic LINE
);
    localparam int NODES = 11;
    localparam int O1    = 0;
    localparam int O2    = 1;
    localparam int NOUT  = 2;
    localparam int AB    = 7;

    logic [3:0] seg;
    logic       rng;

    real dt;
    real v      [0:NODES-1];
    real next   [0:NODES-1];
    real g      [0:NODES-1][0:NODES-1];
    real c      [0:NODES-1][0:NODES-1];
    real a      [0:NODES-1][0:2*NODES-1];
    real p      [0:NODES-1][0:NODES-1];
    real q      [0:NODES-1];
    int  terms;
    int  term_row   [0:NODES*NODES-1];
    int  term_col   [0:NODES*NODES-1];
    real term_value [0:NODES*NODES-1];
    real gu     [0:NODES-1];
    real gd     [0:3];
    real td     [0:3];
    real gp     [0:3];
    real cp     [0:3];
    real load_current;
    real error_in;
    real noise_sigma;
    real swing_high;
    real swing_low;
    real low;
    real high;
    integer seed;
    bit rebuild;

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    ctrl_model u_ctrl (
        .CLK   (CLK),
        .RST_N (RST_N),
        .LC    ({LC1, LC0}),
        .LINE  (LINE),
        .SEG   (seg),
        .RNG   (rng)
    );

    always @(seg or rng) rebuild = 1;

    // tt figures of the iq bench, not fitted and constant over corner,
    // class and signal
    function automatic real quiescent_current();
        return (rng === 1'b1) ? IQ_LINE : IQ_HEADPHONE;
    endfunction

    // ------------------------------------------------------------------------
    // Network of the range and damping setting
    // ------------------------------------------------------------------------
    task automatic stamp_g(input int m, input int n, input real value);
        g[m][m] += value;
        g[n][n] += value;
        g[m][n] -= value;
        g[n][m] -= value;
    endtask

    task automatic stamp_c(input int m, input int n, input real value);
        c[m][m] += value;
        c[n][n] += value;
        c[m][n] -= value;
        c[n][m] -= value;
    endtask

    task automatic build();
        bit  line_range;
        real gm1, gm2;
        real tau, damping;
        real direct_g [0:1][0:1];
        real direct_c [0:1][0:1];
        real path_r0  [0:1][0:1];
        real path_r1  [0:1][0:1];
        int  port [0:1];
        real pivot, factor;
        int  k, m, n, best, state;

        line_range = (rng === 1'b1);
        gm1 = line_range ? GM1_LINE : GM1_HEADPHONE;
        gm2 = line_range ? GM2_LINE : GM2_HEADPHONE;
        port = '{O2, NOUT};
        if (line_range) begin
            tau      = 1.0 / (2.0 * 3.14159265358979 * AB_F0_LINE);
            damping  = 1.0 / AB_Q_LINE;
            direct_g = '{'{Y3IN_G_LINE, Y3REV_G_LINE}, '{Y3FWD_G_LINE, Y3OUT_G_LINE}};
            direct_c = '{'{Y3IN_C_LINE, Y3REV_C_LINE}, '{Y3FWD_C_LINE, Y3OUT_C_LINE}};
            path_r0  = '{'{AB_IN_R0_LINE, AB_REV_R0_LINE}, '{AB_FWD_R0_LINE, AB_OUT_R0_LINE}};
            path_r1  = '{'{AB_IN_R1_LINE, AB_REV_R1_LINE}, '{AB_FWD_R1_LINE, AB_OUT_R1_LINE}};
        end else begin
            tau      = 1.0 / (2.0 * 3.14159265358979 * AB_F0_HEADPHONE);
            damping  = 1.0 / AB_Q_HEADPHONE;
            direct_g = '{'{Y3IN_G_HEADPHONE, Y3REV_G_HEADPHONE}, '{Y3FWD_G_HEADPHONE, Y3OUT_G_HEADPHONE}};
            direct_c = '{'{Y3IN_C_HEADPHONE, Y3REV_C_HEADPHONE}, '{Y3FWD_C_HEADPHONE, Y3OUT_C_HEADPHONE}};
            path_r0  = '{'{AB_IN_R0_HEADPHONE, AB_REV_R0_HEADPHONE}, '{AB_FWD_R0_HEADPHONE, AB_OUT_R0_HEADPHONE}};
            path_r1  = '{'{AB_IN_R1_HEADPHONE, AB_REV_R1_HEADPHONE}, '{AB_FWD_R1_HEADPHONE, AB_OUT_R1_HEADPHONE}};
        end
        if (line_range) begin
            gd = '{GD0_LINE, GD1_LINE, GD2_LINE, GD3_LINE};
            td = '{TD0_LINE, TD1_LINE, TD2_LINE, TD3_LINE};
            gp = '{GP0_LINE, GP1_LINE, GP2_LINE, GP3_LINE};
            cp = '{CP0_LINE, CP1_LINE, CP2_LINE, CP3_LINE};
        end else begin
            gd = '{GD0_HEADPHONE, GD1_HEADPHONE, GD2_HEADPHONE, GD3_HEADPHONE};
            td = '{TD0_HEADPHONE, TD1_HEADPHONE, TD2_HEADPHONE, TD3_HEADPHONE};
            gp = '{GP0_HEADPHONE, GP1_HEADPHONE, GP2_HEADPHONE, GP3_HEADPHONE};
            cp = '{CP0_HEADPHONE, CP1_HEADPHONE, CP2_HEADPHONE, CP3_HEADPHONE};
        end

        for (m = 0; m < NODES; m++) begin
            gu[m] = 0.0;
            for (n = 0; n < NODES; n++) begin
                g[m][n] = 0.0;
                c[m][n] = 0.0;
            end
        end

        // gm1: O1 follows INN
        gu[O1]     = -gm1;
        g[O1][O1] += line_range ? GO1_LINE : GO1_HEADPHONE;
        c[O1][O1] += (line_range ? CO1N_LINE : CO1N_HEADPHONE) + CO1;

        // gm2: O2 follows O1
        g[O2][O1] -= gm2;
        g[O2][O2] += line_range ? GO2_LINE : GO2_HEADPHONE;
        c[O2][O2] += line_range ? CO2_LINE : CO2_HEADPHONE;
        stamp_c(O1, O2, line_range ? CF2_LINE : CF2_HEADPHONE);

        // classab and gm3, direct part
        for (m = 0; m < 2; m++)
            for (n = 0; n < 2; n++) begin
                g[port[m]][port[n]] += direct_g[m][n];
                c[port[m]][port[n]] += direct_c[m][n];
            end

        // Path through the class-AB control: two states x1, x2 per driving
        // port with tau x1' = x2 and tau x2' + x2 / Q + x1 = v, so that
        // x1 = v / D(s) and s x1 = x2 / tau.
        for (n = 0; n < 2; n++) begin
            state = AB + 2 * n;
            c[state][state]         += tau;
            g[state][state + 1]     -= 1.0;
            c[state + 1][state + 1] += tau;
            g[state + 1][state + 1] += damping;
            g[state + 1][state]     += 1.0;
            g[state + 1][port[n]]   -= 1.0;
            for (m = 0; m < 2; m++) begin
                g[port[m]][state]     += path_r0[m][n];
                g[port[m]][state + 1] += path_r1[m][n] / tau;
            end
        end

        // Load, feedback network and inner damping at OUT. The network is
        // taken as Rin + Rf to mid-rail, which holds with IN at mid-rail; in
        // closed loop INN sits at VREF and OUT really sees Rf alone.
        g[NOUT][NOUT] += 1.0 / RLOAD + 1.0 / RFEEDBACK;
        c[NOUT][NOUT] += CLOAD;
        stamp_c(O2, NOUT, CD2);

        // Nested Miller. The line-out switch is taken as ideal: CCX adds
        // to CC1 in the line-out range and is absent in the headphone range,
        // where the drawn units really hang from OUT to the held CCX node.
        stamp_c(O1, NOUT, CC1 + (line_range ? CCX : 0.0));

        // damping: the lowest selected segment sets the cell's own load; an
        // unselected segment's inner node is held at O2 in the time step
        best = 3;
        for (k = 3; k >= 0; k--)
            if (seg[k] === 1'b1) best = k;
        g[O2][O2] += gp[best];
        c[O2][O2] += cp[best];
        for (k = 0; k < 4; k++) begin
            c[3+k][3+k] += gd[k] * td[k];
            if (seg[k] === 1'b1) stamp_g(O2, 3 + k, gd[k]);
        end

        // P = (G + C/dt)^-1 C/dt and q = -(G + C/dt)^-1 gu, by Gauss-Jordan
        for (m = 0; m < NODES; m++)
            for (n = 0; n < NODES; n++) begin
                a[m][n]         = g[m][n] + c[m][n] / dt;
                a[m][NODES + n] = (m == n) ? 1.0 : 0.0;
            end
        for (k = 0; k < NODES; k++) begin
            best = k;
            for (m = k + 1; m < NODES; m++)
                if ((a[m][k] < 0 ? -a[m][k] : a[m][k]) > (a[best][k] < 0 ? -a[best][k] : a[best][k]))
                    best = m;
            if (best != k)
                for (n = 0; n < 2 * NODES; n++) begin
                    factor     = a[k][n];
                    a[k][n]    = a[best][n];
                    a[best][n] = factor;
                end
            pivot = a[k][k];
            if (pivot == 0.0) $fatal(1, "piccolo_amp: singular network");
            for (n = 0; n < 2 * NODES; n++) a[k][n] /= pivot;
            for (m = 0; m < NODES; m++)
                if (m != k) begin
                    factor = a[m][k];
                    for (n = 0; n < 2 * NODES; n++) a[m][n] -= factor * a[k][n];
                end
        end
        for (m = 0; m < NODES; m++) begin
            q[m] = 0.0;
            for (n = 0; n < NODES; n++) begin
                p[m][n] = 0.0;
                q[m]   -= a[m][NODES + n] * gu[n];
            end
            for (k = 0; k < NODES; k++)
                for (n = 0; n < NODES; n++)
                    p[m][n] += a[m][NODES + k] * c[k][n] / dt;
        end

        // P's nonzero terms only, because the step dominates the run time
        // and the idle damping segments leave whole rows and columns empty.
        // Terms below 1e-30 are roundoff and are dropped.
        terms = 0;
        for (m = 0; m < NODES; m++)
            for (n = 0; n < NODES; n++)
                if (p[m][n] > 1.0e-30 || p[m][n] < -1.0e-30) begin
                    term_row[terms]   = m;
                    term_col[terms]   = n;
                    term_value[terms] = p[m][n];
                    terms++;
                end
    endtask

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------
    initial begin
        dt          = STEP * 1.0e-12;
        seed        = SEED;
        noise_sigma = NOISE_DENSITY * $sqrt(0.5 / dt);
        for (int m = 0; m < NODES; m++) v[m] = 0.0;
        rebuild = 1;
        OUT     = 0.0;
    end

    always #(STEP) begin
        if (rebuild) begin
            build();
            rebuild = 0;
        end

        error_in = INN - VREF - OFFSET;
        if (NOISE_DENSITY > 0.0)
            error_in -= noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

        for (int m = 0; m < NODES; m++) next[m] = q[m] * error_in;
        for (int k = 0; k < terms; k++) next[term_row[k]] += term_value[k] * v[term_col[k]];

        // Output swing, then the array's current into the load, as hard
        // limits at the specification's 0.31 V and 15.6 mA. The model has no
        // other nonlinearity, so it gives no distortion inside them.
        swing_high = VDD - HEADROOM - VREF;
        swing_low  = VSS + HEADROOM - VREF;
        if (next[NOUT] > swing_high) next[NOUT] = swing_high;
        if (next[NOUT] < swing_low)  next[NOUT] = swing_low;
        low  = (-IOUT_MAX + CLOAD * v[NOUT] / dt) / (1.0 / RLOAD + CLOAD / dt);
        high = ( IOUT_MAX + CLOAD * v[NOUT] / dt) / (1.0 / RLOAD + CLOAD / dt);
        if (next[NOUT] > high) next[NOUT] = high;
        if (next[NOUT] < low)  next[NOUT] = low;

        // inner nodes stay inside the rails
        for (int m = O1; m <= O2; m++) begin
            if (next[m] >  VDD - VSS) next[m] =  VDD - VSS;
            if (next[m] < -(VDD - VSS)) next[m] = -(VDD - VSS);
        end

        // an unselected segment's plate follows O2 through the follower O2F,
        // so its inner node carries no charge into O2 when it is selected
        for (int k = 0; k < 4; k++)
            if (seg[k] !== 1'b1) next[3 + k] = next[O2];

        load_current = next[NOUT] / RLOAD + CLOAD * (next[NOUT] - v[NOUT]) / dt;
        for (int m = 0; m < NODES; m++) v[m] = next[m];
        OUT <= VREF + v[NOUT];
    end
endmodule

// ----------------------------------------------------------------------------
// Top cell
// ----------------------------------------------------------------------------
module piccolo_drive #(
    parameter int  STEP  = 1000,
    parameter real RIN   = 10.0e3,
    parameter real RF    = 10.0e3,
    parameter real CIN   = 0.23e-12,
    parameter real RLOAD = 32.0,
    parameter real CLOAD = 100.0e-12
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VREF,
    input  real  IN,
    output real  OUT,
    input  logic CLK,
    input  logic RST_N,
    input  logic LC0,
    input  logic LC1,
    input  logic LINE
);
    real inn;

    piccolo_amp #(.STEP(STEP), .RLOAD(RLOAD), .CLOAD(CLOAD), .RFEEDBACK(RIN + RF)) u_amp (
        .VDD (VDD), .VSS (VSS), .VREF (VREF), .INN (inn), .OUT (OUT),
        .CLK (CLK), .RST_N (RST_N), .LC0 (LC0), .LC1 (LC1), .LINE (LINE)
    );

    piccolo_rfb #(.STEP(STEP), .RIN(RIN), .RF(RF), .CIN(CIN)) u_rfb (
        .IN (IN), .OUT (OUT), .INN (inn)
    );
endmodule
