// ============================================================================
// piccolo_drive.sv : real-number model of the piccolo-drive driver
// ============================================================================

`timescale 1ps / 1ps

module piccolo_drive #(
    parameter int  STEP          = 1000,
    parameter real RLOAD         = 32.0,
    parameter real CLOAD         = 100.0e-12,
    parameter real IQ_HEADPHONE  = 0.883e-3,
    parameter real IQ_LINE       = 0.294e-3,
    parameter real OFFSET        = 0.0,
    parameter real NOISE_DENSITY = 0.0,
    parameter int  SEED          = 1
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

    // ------------------------------------------------------------------------
    // Fitted parameters
    // ------------------------------------------------------------------------
    // The model bench writes model_params.svh for its corner in its run
    // folder. Compile with -DPICCOLO_DRIVE_PARAMS and -I that folder to use
    // it; the built-in values below are the bench's tt fit.
`ifdef PICCOLO_DRIVE_PARAMS
    `include "model_params.svh"
`else
    // tt fit of the model bench, signoff sim signoff/piccolo.toml model
    // --corner tt, with damp_gp at GP (tree 781d79a with this commit's
    // model bench)
    localparam real AB_F0_HEADPHONE          = 3.899560162e+06;
    localparam real AB_F0_LINE               = 1.310925843e+06;
    localparam real AB_FWD_R0_HEADPHONE      = 4.785702408e-03;
    localparam real AB_FWD_R0_LINE           = 1.981242848e-03;
    localparam real AB_FWD_R1_HEADPHONE      = 2.767096571e-10;
    localparam real AB_FWD_R1_LINE           = 2.027790331e-11;
    localparam real AB_IN_R0_HEADPHONE       = -1.876428776e-05;
    localparam real AB_IN_R0_LINE            = 1.076046395e-05;
    localparam real AB_IN_R1_HEADPHONE       = -1.590434199e-12;
    localparam real AB_IN_R1_LINE            = 4.630910204e-13;
    localparam real AB_OUT_R0_HEADPHONE      = -3.370196844e-04;
    localparam real AB_OUT_R0_LINE           = -8.760263956e-05;
    localparam real AB_OUT_R1_HEADPHONE      = 1.741927752e-12;
    localparam real AB_OUT_R1_LINE           = -2.993868958e-12;
    localparam real AB_Q_HEADPHONE           = 4.328407342e-01;
    localparam real AB_Q_LINE                = 4.046050043e-01;
    localparam real AB_REV_R0_HEADPHONE      = -4.472697009e-06;
    localparam real AB_REV_R0_LINE           = -1.160857479e-06;
    localparam real AB_REV_R1_HEADPHONE      = -2.163024798e-13;
    localparam real AB_REV_R1_LINE           = -1.846324762e-13;
    localparam real CC1                      = 2.408180000e-12;
    localparam real CCX                      = 1.012683000e-11;
    localparam real CD2                      = 5.304500000e-14;
    localparam real CF2_HEADPHONE            = 1.977503180e-23;
    localparam real CF2_LINE                 = 7.864108636e-23;
    localparam real CIN_HEADPHONE            = 2.309133748e-13;
    localparam real CIN_LINE                 = 2.267935383e-13;
    localparam real CO1                      = 0.000000000e+00;
    localparam real CO1N_HEADPHONE           = 5.071075570e-14;
    localparam real CO1N_LINE                = 4.890759795e-14;
    localparam real CO2_HEADPHONE            = 9.409026921e-14;
    localparam real CO2_LINE                 = 9.206707196e-14;
    localparam real CP0_HEADPHONE            = 2.712975830e-13;
    localparam real CP0_LINE                 = 2.695180333e-13;
    localparam real CP1_HEADPHONE            = 1.444644699e-13;
    localparam real CP1_LINE                 = 1.443616825e-13;
    localparam real CP2_HEADPHONE            = 1.061331728e-13;
    localparam real CP2_LINE                 = 1.065367776e-13;
    localparam real CP3_HEADPHONE            = 9.745602613e-14;
    localparam real CP3_LINE                 = 9.808037311e-14;
    localparam real GATE_CP0_HEADPHONE       = 3.110311455e-14;
    localparam real GATE_CP0_LINE            = 3.152407083e-14;
    localparam real GATE_CP1_HEADPHONE       = 3.110311455e-14;
    localparam real GATE_CP1_LINE            = 3.152407083e-14;
    localparam real GATE_CP2_HEADPHONE       = 3.110311455e-14;
    localparam real GATE_CP2_LINE            = 3.152407083e-14;
    localparam real GATE_CP3_HEADPHONE       = 1.257019718e-13;
    localparam real GATE_CP3_LINE            = 3.152406362e-14;
    localparam real GATE_F0_HEADPHONE        = 4.340102636e+06;
    localparam real GATE_F0_LINE             = 1.378647142e+06;
    localparam real GATE_GD0_HEADPHONE       = 0.000000000e+00;
    localparam real GATE_GD0_LINE            = 0.000000000e+00;
    localparam real GATE_GD1_HEADPHONE       = 0.000000000e+00;
    localparam real GATE_GD1_LINE            = 0.000000000e+00;
    localparam real GATE_GD2_HEADPHONE       = 0.000000000e+00;
    localparam real GATE_GD2_LINE            = 0.000000000e+00;
    localparam real GATE_GD3_HEADPHONE       = 1.036101360e-04;
    localparam real GATE_GD3_LINE            = 0.000000000e+00;
    localparam real GATE_GP0_HEADPHONE       = 7.125341983e-11;
    localparam real GATE_GP0_LINE            = 2.369694753e-10;
    localparam real GATE_GP1_HEADPHONE       = 7.125341983e-11;
    localparam real GATE_GP1_LINE            = 2.369694753e-10;
    localparam real GATE_GP2_HEADPHONE       = 7.125341983e-11;
    localparam real GATE_GP2_LINE            = 2.369694753e-10;
    localparam real GATE_GP3_HEADPHONE       = 9.548146446e-07;
    localparam real GATE_GP3_LINE            = 2.369696314e-10;
    localparam real GATE_KO2_D0_HEADPHONE    = -5.088993358e-01;
    localparam real GATE_KO2_D0_LINE         = -5.461324971e-01;
    localparam real GATE_KO2_D1_HEADPHONE    = -4.089366840e-10;
    localparam real GATE_KO2_D1_LINE         = -3.138492926e-10;
    localparam real GATE_KO2_R0_HEADPHONE    = -5.436052725e-01;
    localparam real GATE_KO2_R0_LINE         = -4.976312086e-01;
    localparam real GATE_KO2_R1_HEADPHONE    = -2.535132323e-08;
    localparam real GATE_KO2_R1_LINE         = -7.290829771e-08;
    localparam real GATE_KOUT_D0_HEADPHONE   = 3.667389487e+00;
    localparam real GATE_KOUT_D0_LINE        = 1.393005793e+00;
    localparam real GATE_KOUT_D1_HEADPHONE   = -6.794743977e-09;
    localparam real GATE_KOUT_D1_LINE        = -1.135692073e-08;
    localparam real GATE_KOUT_R0_HEADPHONE   = -3.173666768e+00;
    localparam real GATE_KOUT_R0_LINE        = -7.369032742e-01;
    localparam real GATE_KOUT_R1_HEADPHONE   = 2.844170053e-06;
    localparam real GATE_KOUT_R1_LINE        = 8.824766357e-06;
    localparam real GATE_O2_D0_HEADPHONE     = 7.093512478e-01;
    localparam real GATE_O2_D0_LINE          = 6.262970558e-01;
    localparam real GATE_O2_D1_HEADPHONE     = -6.514745695e-10;
    localparam real GATE_O2_D1_LINE          = -3.927233473e-10;
    localparam real GATE_O2_R0_HEADPHONE     = 7.401255822e-01;
    localparam real GATE_O2_R0_LINE          = 1.168674906e+00;
    localparam real GATE_O2_R1_HEADPHONE     = 4.281373154e-08;
    localparam real GATE_O2_R1_LINE          = 1.257336535e-08;
    localparam real GATE_OUT_D0_HEADPHONE    = -5.568231803e-03;
    localparam real GATE_OUT_D0_LINE         = 3.349996665e-03;
    localparam real GATE_OUT_D1_HEADPHONE    = 8.726464661e-11;
    localparam real GATE_OUT_D1_LINE         = 9.891888163e-11;
    localparam real GATE_OUT_R0_HEADPHONE    = -5.290956114e-02;
    localparam real GATE_OUT_R0_LINE         = -5.014555579e-02;
    localparam real GATE_OUT_R1_HEADPHONE    = 1.196806268e-10;
    localparam real GATE_OUT_R1_LINE         = -2.853413321e-09;
    localparam real GATE_Q_HEADPHONE         = 4.046050043e-01;
    localparam real GATE_Q_LINE              = 3.721372337e-01;
    localparam real GATE_TD0_HEADPHONE       = 0.000000000e+00;
    localparam real GATE_TD0_LINE            = 0.000000000e+00;
    localparam real GATE_TD1_HEADPHONE       = 0.000000000e+00;
    localparam real GATE_TD1_LINE            = 0.000000000e+00;
    localparam real GATE_TD2_HEADPHONE       = 0.000000000e+00;
    localparam real GATE_TD2_LINE            = 0.000000000e+00;
    localparam real GATE_TD3_HEADPHONE       = 1.526801765e-07;
    localparam real GATE_TD3_LINE            = 0.000000000e+00;
    localparam real GATE_Z_D0_HEADPHONE      = 5.042610404e+02;
    localparam real GATE_Z_D0_LINE           = 6.981767801e+02;
    localparam real GATE_Z_D1_HEADPHONE      = 0.000000000e+00;
    localparam real GATE_Z_D1_LINE           = 0.000000000e+00;
    localparam real GATE_Z_R0_HEADPHONE      = -4.279135153e+02;
    localparam real GATE_Z_R0_LINE           = -3.112726605e+02;
    localparam real GATE_Z_R1_HEADPHONE      = 4.451157867e-04;
    localparam real GATE_Z_R1_LINE           = 5.271134785e-03;
    localparam real GD0_HEADPHONE            = 5.053431003e-05;
    localparam real GD0_LINE                 = 5.015024495e-05;
    localparam real GD1_HEADPHONE            = 1.608084580e-05;
    localparam real GD1_LINE                 = 1.593736603e-05;
    localparam real GD2_HEADPHONE            = 5.043726849e-06;
    localparam real GD2_LINE                 = 4.992335084e-06;
    localparam real GD3_HEADPHONE            = 1.662253909e-06;
    localparam real GD3_LINE                 = 1.641936302e-06;
    localparam real GM1_HEADPHONE            = 1.101683458e-04;
    localparam real GM1_LINE                 = 7.897963723e-05;
    localparam real GM2_HEADPHONE            = 1.829066304e-03;
    localparam real GM2_LINE                 = 8.653716415e-04;
    localparam real GO1_HEADPHONE            = 4.610084753e-08;
    localparam real GO1_LINE                 = 3.406896806e-08;
    localparam real GO2_HEADPHONE            = 4.997282200e-05;
    localparam real GO2_LINE                 = 2.789701729e-05;
    localparam real GP0_HEADPHONE            = 3.920570665e-07;
    localparam real GP0_LINE                 = 4.003340576e-07;
    localparam real GP1_HEADPHONE            = 1.406982493e-07;
    localparam real GP1_LINE                 = 1.437215539e-07;
    localparam real GP2_HEADPHONE            = 4.893735594e-08;
    localparam real GP2_LINE                 = 4.988881186e-08;
    localparam real GP3_HEADPHONE            = 1.791439219e-08;
    localparam real GP3_LINE                 = 1.821211117e-08;
    localparam real HEADROOM_HIGH_HEADPHONE  = 5.513832000e-04;
    localparam real HEADROOM_HIGH_LINE       = 5.257781000e-04;
    localparam real HEADROOM_LOW_HEADPHONE   = 6.393849708e-04;
    localparam real HEADROOM_LOW_LINE        = 4.296075592e-04;
    localparam real I1_DOWN_HEADPHONE        = 5.878513993e-06;
    localparam real I1_DOWN_LINE             = 4.257557910e-06;
    localparam real I1_UP_HEADPHONE          = 6.660506781e-06;
    localparam real I1_UP_LINE               = 4.743795764e-06;
    localparam real IOUT_SINK_HEADPHONE      = 2.502584457e-02;
    localparam real IOUT_SINK_LINE           = 2.503132823e-02;
    localparam real IOUT_SOURCE_HEADPHONE    = 2.354728154e-02;
    localparam real IOUT_SOURCE_LINE         = 2.354833127e-02;
    localparam real MILLER0_C11_HEADPHONE    = 2.788135069e-14;
    localparam real MILLER0_C11_LINE         = 2.819489138e-14;
    localparam real MILLER0_C12_HEADPHONE    = -1.128355672e-14;
    localparam real MILLER0_C12_LINE         = -1.169065015e-14;
    localparam real MILLER0_C21_HEADPHONE    = 2.348394382e-14;
    localparam real MILLER0_C21_LINE         = 2.385848064e-14;
    localparam real MILLER0_C22_HEADPHONE    = -5.488311143e-15;
    localparam real MILLER0_C22_LINE         = -5.158083474e-15;
    localparam real MILLER0_G11_HEADPHONE    = 2.001728644e-12;
    localparam real MILLER0_G11_LINE         = 2.009094280e-12;
    localparam real MILLER0_G12_HEADPHONE    = -3.513895328e-14;
    localparam real MILLER0_G12_LINE         = -4.633085205e-14;
    localparam real MILLER0_G21_HEADPHONE    = -1.413380311e-05;
    localparam real MILLER0_G21_LINE         = -1.193881777e-05;
    localparam real MILLER0_G22_HEADPHONE    = 1.435180015e-05;
    localparam real MILLER0_G22_LINE         = 1.212871351e-05;
    localparam real MILLER1_C11_HEADPHONE    = 2.889941506e-14;
    localparam real MILLER1_C11_LINE         = 2.853010276e-14;
    localparam real MILLER1_C12_HEADPHONE    = 1.604964750e-15;
    localparam real MILLER1_C12_LINE         = 1.749972236e-15;
    localparam real MILLER1_C21_HEADPHONE    = 7.293782520e-15;
    localparam real MILLER1_C21_LINE         = 7.301147884e-15;
    localparam real MILLER1_C22_HEADPHONE    = 1.319936424e-14;
    localparam real MILLER1_C22_LINE         = 1.309139730e-14;
    localparam real MILLER1_G11_HEADPHONE    = 9.154075717e-04;
    localparam real MILLER1_G11_LINE         = 1.014127264e-03;
    localparam real MILLER1_G12_HEADPHONE    = -9.154075697e-04;
    localparam real MILLER1_G12_LINE         = -1.014127262e-03;
    localparam real MILLER1_G21_HEADPHONE    = -9.154075697e-04;
    localparam real MILLER1_G21_LINE         = -1.014127262e-03;
    localparam real MILLER1_G22_HEADPHONE    = 9.154075737e-04;
    localparam real MILLER1_G22_LINE         = 1.014127266e-03;
    localparam real NL_I0_HEADPHONE          = 2.214526012e-02;
    localparam real NL_I0_LINE               = 1.464213185e-04;
    localparam real NL_I10_HEADPHONE         = 7.375876635e-05;
    localparam real NL_I10_LINE              = 6.560935431e-08;
    localparam real NL_I11_HEADPHONE         = -5.877385204e-05;
    localparam real NL_I11_LINE              = 8.970860311e-07;
    localparam real NL_I12_HEADPHONE         = -7.375817873e-04;
    localparam real NL_I12_LINE              = 3.198346050e-06;
    localparam real NL_I13_HEADPHONE         = -2.291369390e-03;
    localparam real NL_I13_LINE              = 1.044123386e-05;
    localparam real NL_I14_HEADPHONE         = -4.585324061e-03;
    localparam real NL_I14_LINE              = 2.846809030e-05;
    localparam real NL_I15_HEADPHONE         = -8.301236742e-03;
    localparam real NL_I15_LINE              = 7.996591504e-05;
    localparam real NL_I16_HEADPHONE         = -1.196225342e-02;
    localparam real NL_I16_LINE              = 3.320805223e-04;
    localparam real NL_I1_HEADPHONE          = 1.259428661e-02;
    localparam real NL_I1_LINE               = 5.980994359e-05;
    localparam real NL_I2_HEADPHONE          = 7.823817050e-03;
    localparam real NL_I2_LINE               = 2.625611953e-05;
    localparam real NL_I3_HEADPHONE          = 4.738029093e-03;
    localparam real NL_I3_LINE               = 1.119176362e-05;
    localparam real NL_I4_HEADPHONE          = 2.378162372e-03;
    localparam real NL_I4_LINE               = 3.218602885e-06;
    localparam real NL_I5_HEADPHONE          = 9.927950083e-04;
    localparam real NL_I5_LINE               = 7.576960750e-07;
    localparam real NL_I6_HEADPHONE          = 1.751904304e-04;
    localparam real NL_I6_LINE               = 1.440174001e-07;
    localparam real NL_I7_HEADPHONE          = 0.000000000e+00;
    localparam real NL_I7_LINE               = 0.000000000e+00;
    localparam real NL_I8_HEADPHONE          = 0.000000000e+00;
    localparam real NL_I8_LINE               = 0.000000000e+00;
    localparam real NL_I9_HEADPHONE          = 0.000000000e+00;
    localparam real NL_I9_LINE               = 0.000000000e+00;
    localparam real NL_V0_HEADPHONE          = -4.513338119e-02;
    localparam real NL_V0_LINE               = -3.010214503e-02;
    localparam real NL_V10_HEADPHONE         = 3.333705767e-02;
    localparam real NL_V10_LINE              = 1.018770576e-03;
    localparam real NL_V11_HEADPHONE         = 8.410733814e-02;
    localparam real NL_V11_LINE              = 3.186800105e-03;
    localparam real NL_V12_HEADPHONE         = 1.330034127e-01;
    localparam real NL_V12_LINE              = 6.635258613e-03;
    localparam real NL_V13_HEADPHONE         = 1.905067650e-01;
    localparam real NL_V13_LINE              = 1.301764574e-02;
    localparam real NL_V14_HEADPHONE         = 2.496991233e-01;
    localparam real NL_V14_LINE              = 2.291937016e-02;
    localparam real NL_V15_HEADPHONE         = 3.301588058e-01;
    localparam real NL_V15_LINE              = 4.258109152e-02;
    localparam real NL_V16_HEADPHONE         = 7.052195252e-01;
    localparam real NL_V16_LINE              = 1.096918518e-01;
    localparam real NL_V1_HEADPHONE          = -3.900132960e-02;
    localparam real NL_V1_LINE               = -2.207874091e-02;
    localparam real NL_V2_HEADPHONE          = -3.565038116e-02;
    localparam real NL_V2_LINE               = -1.624984452e-02;
    localparam real NL_V3_HEADPHONE          = -3.261944613e-02;
    localparam real NL_V3_LINE               = -1.120405901e-02;
    localparam real NL_V4_HEADPHONE          = -2.950333914e-02;
    localparam real NL_V4_LINE               = -6.649090809e-03;
    localparam real NL_V5_HEADPHONE          = -2.589861218e-02;
    localparam real NL_V5_LINE               = -3.483236353e-03;
    localparam real NL_V6_HEADPHONE          = -1.747729713e-02;
    localparam real NL_V6_LINE               = -1.181305968e-03;
    localparam real NL_V7_HEADPHONE          = -2.661964466e-03;
    localparam real NL_V7_LINE               = -1.181305968e-04;
    localparam real NL_V8_HEADPHONE          = 0.000000000e+00;
    localparam real NL_V8_LINE               = 0.000000000e+00;
    localparam real NL_V9_HEADPHONE          = 3.031239309e-03;
    localparam real NL_V9_LINE               = 9.841861656e-05;
    localparam real RF                       = 9.994591613e+03;
    localparam real RIN                      = 9.994591613e+03;
    localparam real TD0_HEADPHONE            = 3.914326975e-07;
    localparam real TD0_LINE                 = 3.913904792e-07;
    localparam real TD1_HEADPHONE            = 3.877287853e-07;
    localparam real TD1_LINE                 = 3.876819247e-07;
    localparam real TD2_HEADPHONE            = 3.872196424e-07;
    localparam real TD2_LINE                 = 3.871599522e-07;
    localparam real TD3_HEADPHONE            = 3.951117312e-07;
    localparam real TD3_LINE                 = 3.950091020e-07;
    localparam real Y3FWD_C_HEADPHONE        = -4.366732709e-12;
    localparam real Y3FWD_C_LINE             = -8.012017102e-13;
    localparam real Y3FWD_G_HEADPHONE        = 1.288037977e-02;
    localparam real Y3FWD_G_LINE             = 3.593758874e-03;
    localparam real Y3IN_C_HEADPHONE         = 1.287235419e-12;
    localparam real Y3IN_C_LINE              = 1.248853795e-12;
    localparam real Y3IN_G_HEADPHONE         = 8.660301306e-05;
    localparam real Y3IN_G_LINE              = 1.324060103e-05;
    localparam real Y3OUT_C_HEADPHONE        = 1.676042855e-12;
    localparam real Y3OUT_C_LINE             = 1.268773442e-12;
    localparam real Y3OUT_G_HEADPHONE        = 1.133421689e-03;
    localparam real Y3OUT_G_LINE             = 3.179164503e-04;
    localparam real Y3REV_C_HEADPHONE        = -7.100196336e-14;
    localparam real Y3REV_C_LINE             = -7.449288068e-14;
    localparam real Y3REV_G_HEADPHONE        = 1.711858253e-06;
    localparam real Y3REV_G_LINE             = 4.953351478e-07;
`endif

    // ------------------------------------------------------------------------
    // Network
    // ------------------------------------------------------------------------
    // Unknowns, as deviations from the operating point with VREF as zero:
    // node voltages INN, O1, O2, OUT, CCX and GP, the current J that the
    // cells at GP push into it, the inner node of each damping unit at O2
    // and at GP, and two states each for O2, OUT and J seen through the
    // class-AB control's pole pair.
    localparam int INN   = 0;
    localparam int O1    = 1;
    localparam int O2    = 2;
    localparam int NOUT  = 3;
    localparam int NCCX  = 4;
    localparam int GP    = 5;
    localparam int J     = 6;
    localparam int DAMP  = 7;
    localparam int GATE  = 11;
    localparam int AB    = 15;
    localparam int NODES = 21;

    // inputs: IN, gm1's input error, the output stage's nonlinear current
    // into OUT, and gm1's current into O1 while it is at its limit
    localparam int U_IN     = 0;
    localparam int U_ERROR  = 1;
    localparam int U_EXCESS = 2;
    localparam int U_LIMIT  = 3;
    localparam int INPUTS   = 4;

    localparam real PI = 3.14159265358979;

    logic [3:0] seg;
    logic       rng;
    logic       mil;

    real dt;
    real v          [0:NODES-1];
    real next       [0:NODES-1];
    real g          [0:NODES-1][0:NODES-1];
    real c          [0:NODES-1][0:NODES-1];
    real b          [0:NODES-1][0:INPUTS-1];
    real a          [0:NODES-1][0:2*NODES-1];
    real p          [0:NODES-1][0:NODES-1];
    real q          [0:NODES-1][0:INPUTS-1];

    // The step works on the live nodes alone, from flat arrays with one
    // block a system: an unselected unit's inner node and, while no cell
    // at GP conducts, J and its states stay out.
    bit  live       [0:NODES-1];
    int  live_count;
    int  live_node  [0:NODES-1];
    real force_in   [0:2*NODES-1];
    real force_bend [0:2*NODES-1];
    real force_more [0:2*NODES-1];
    int  terms      [0:1];
    int  term_row   [0:2*NODES*NODES-1];
    int  term_col   [0:2*NODES*NODES-1];
    real term_value [0:2*NODES*NODES-1];

    // values of the present range
    real gm1;
    real i1_up, i1_down;
    real iout_source, iout_sink, headroom_high, headroom_low;
    real nl_v [0:16];
    real nl_i [0:16];

    real u_in, error_in, excess, bend, limited, i1, o2_next;
    real noise_sigma;
    real swing_high, swing_low, low, high;
    integer seed;
    bit rebuild;
    int segment;
    int active;
    int base;
    int node;
    real more;

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    ctrl_model u_ctrl (
        .CLK   (CLK),
        .RST_N (RST_N),
        .LC    ({LC1, LC0}),
        .LINE  (LINE),
        .SEG   (seg),
        .RNG   (rng),
        .MIL   (mil)
    );

    always @(seg or rng or mil) rebuild = 1;

    // tt figures of the iq bench, not fitted and constant over corner,
    // class and signal
    function automatic real quiescent_current();
        return (rng === 1'b1) ? IQ_LINE : IQ_HEADPHONE;
    endfunction

    // ------------------------------------------------------------------------
    // Network of the range, class and Miller state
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

    // One system a call: 0 with gm1 linear, 1 with gm1 at its limit, where
    // its current enters O1 as the input U_LIMIT.
    task automatic assemble(input int which);
        bit  line_range;
        real go1, co1n, gm2, go2, co2, cf2, cin;
        real tau, damping, tau_gate, damping_gate;
        real pair_tau [0:2];
        real pair_damping [0:2];
        real direct_g [0:1][0:1];
        real direct_c [0:1][0:1];
        real path_r0  [0:1][0:1];
        real path_r1  [0:1][0:1];
        real gate_d0  [0:1];
        real gate_d1  [0:1];
        real gate_r0  [0:1];
        real gate_r1  [0:1];
        real kick_d0  [0:1];
        real kick_d1  [0:1];
        real kick_r0  [0:1];
        real kick_r1  [0:1];
        real z_d0, z_d1, z_r0, z_r1;
        real miller_g [0:1][0:1];
        real miller_c [0:1][0:1];
        real gd [0:3], td [0:3], gp [0:3], cp [0:3];
        real gg [0:3], tg [0:3], gl [0:3], cl [0:3];
        int  port [0:1];
        int  driver [0:2];
        int  miller_port [0:1];
        int  k, m, n, best, state;

        line_range = (rng === 1'b1);
        if (line_range) begin
            go1 = GO1_LINE;  co1n = CO1N_LINE;  cin = CIN_LINE;
            gm2 = GM2_LINE;  go2  = GO2_LINE;   co2 = CO2_LINE;  cf2 = CF2_LINE;
            tau      = 1.0 / (2.0 * PI * AB_F0_LINE);
            damping  = 1.0 / AB_Q_LINE;
            tau_gate     = 1.0 / (2.0 * PI * GATE_F0_LINE);
            damping_gate = 1.0 / GATE_Q_LINE;
            direct_g = '{'{Y3IN_G_LINE, Y3REV_G_LINE}, '{Y3FWD_G_LINE, Y3OUT_G_LINE}};
            direct_c = '{'{Y3IN_C_LINE, Y3REV_C_LINE}, '{Y3FWD_C_LINE, Y3OUT_C_LINE}};
            path_r0  = '{'{AB_IN_R0_LINE, AB_REV_R0_LINE}, '{AB_FWD_R0_LINE, AB_OUT_R0_LINE}};
            path_r1  = '{'{AB_IN_R1_LINE, AB_REV_R1_LINE}, '{AB_FWD_R1_LINE, AB_OUT_R1_LINE}};
            gate_d0  = '{GATE_O2_D0_LINE, GATE_OUT_D0_LINE};
            gate_d1  = '{GATE_O2_D1_LINE, GATE_OUT_D1_LINE};
            gate_r0  = '{GATE_O2_R0_LINE, GATE_OUT_R0_LINE};
            gate_r1  = '{GATE_O2_R1_LINE, GATE_OUT_R1_LINE};
            kick_d0  = '{GATE_KO2_D0_LINE, GATE_KOUT_D0_LINE};
            kick_d1  = '{GATE_KO2_D1_LINE, GATE_KOUT_D1_LINE};
            kick_r0  = '{GATE_KO2_R0_LINE, GATE_KOUT_R0_LINE};
            kick_r1  = '{GATE_KO2_R1_LINE, GATE_KOUT_R1_LINE};
            z_d0 = GATE_Z_D0_LINE;  z_d1 = GATE_Z_D1_LINE;
            z_r0 = GATE_Z_R0_LINE;  z_r1 = GATE_Z_R1_LINE;
            gd = '{GD0_LINE, GD1_LINE, GD2_LINE, GD3_LINE};
            td = '{TD0_LINE, TD1_LINE, TD2_LINE, TD3_LINE};
            gp = '{GP0_LINE, GP1_LINE, GP2_LINE, GP3_LINE};
            cp = '{CP0_LINE, CP1_LINE, CP2_LINE, CP3_LINE};
            gg = '{GATE_GD0_LINE, GATE_GD1_LINE, GATE_GD2_LINE, GATE_GD3_LINE};
            tg = '{GATE_TD0_LINE, GATE_TD1_LINE, GATE_TD2_LINE, GATE_TD3_LINE};
            gl = '{GATE_GP0_LINE, GATE_GP1_LINE, GATE_GP2_LINE, GATE_GP3_LINE};
            cl = '{GATE_CP0_LINE, GATE_CP1_LINE, GATE_CP2_LINE, GATE_CP3_LINE};
            if (mil === 1'b1) begin
                miller_g = '{'{MILLER1_G11_LINE, MILLER1_G12_LINE}, '{MILLER1_G21_LINE, MILLER1_G22_LINE}};
                miller_c = '{'{MILLER1_C11_LINE, MILLER1_C12_LINE}, '{MILLER1_C21_LINE, MILLER1_C22_LINE}};
            end else begin
                miller_g = '{'{MILLER0_G11_LINE, MILLER0_G12_LINE}, '{MILLER0_G21_LINE, MILLER0_G22_LINE}};
                miller_c = '{'{MILLER0_C11_LINE, MILLER0_C12_LINE}, '{MILLER0_C21_LINE, MILLER0_C22_LINE}};
            end
        end else begin
            go1 = GO1_HEADPHONE;  co1n = CO1N_HEADPHONE;  cin = CIN_HEADPHONE;
            gm2 = GM2_HEADPHONE;  go2  = GO2_HEADPHONE;   co2 = CO2_HEADPHONE;  cf2 = CF2_HEADPHONE;
            tau      = 1.0 / (2.0 * PI * AB_F0_HEADPHONE);
            damping  = 1.0 / AB_Q_HEADPHONE;
            tau_gate     = 1.0 / (2.0 * PI * GATE_F0_HEADPHONE);
            damping_gate = 1.0 / GATE_Q_HEADPHONE;
            direct_g = '{'{Y3IN_G_HEADPHONE, Y3REV_G_HEADPHONE}, '{Y3FWD_G_HEADPHONE, Y3OUT_G_HEADPHONE}};
            direct_c = '{'{Y3IN_C_HEADPHONE, Y3REV_C_HEADPHONE}, '{Y3FWD_C_HEADPHONE, Y3OUT_C_HEADPHONE}};
            path_r0  = '{'{AB_IN_R0_HEADPHONE, AB_REV_R0_HEADPHONE}, '{AB_FWD_R0_HEADPHONE, AB_OUT_R0_HEADPHONE}};
            path_r1  = '{'{AB_IN_R1_HEADPHONE, AB_REV_R1_HEADPHONE}, '{AB_FWD_R1_HEADPHONE, AB_OUT_R1_HEADPHONE}};
            gate_d0  = '{GATE_O2_D0_HEADPHONE, GATE_OUT_D0_HEADPHONE};
            gate_d1  = '{GATE_O2_D1_HEADPHONE, GATE_OUT_D1_HEADPHONE};
            gate_r0  = '{GATE_O2_R0_HEADPHONE, GATE_OUT_R0_HEADPHONE};
            gate_r1  = '{GATE_O2_R1_HEADPHONE, GATE_OUT_R1_HEADPHONE};
            kick_d0  = '{GATE_KO2_D0_HEADPHONE, GATE_KOUT_D0_HEADPHONE};
            kick_d1  = '{GATE_KO2_D1_HEADPHONE, GATE_KOUT_D1_HEADPHONE};
            kick_r0  = '{GATE_KO2_R0_HEADPHONE, GATE_KOUT_R0_HEADPHONE};
            kick_r1  = '{GATE_KO2_R1_HEADPHONE, GATE_KOUT_R1_HEADPHONE};
            z_d0 = GATE_Z_D0_HEADPHONE;  z_d1 = GATE_Z_D1_HEADPHONE;
            z_r0 = GATE_Z_R0_HEADPHONE;  z_r1 = GATE_Z_R1_HEADPHONE;
            gd = '{GD0_HEADPHONE, GD1_HEADPHONE, GD2_HEADPHONE, GD3_HEADPHONE};
            td = '{TD0_HEADPHONE, TD1_HEADPHONE, TD2_HEADPHONE, TD3_HEADPHONE};
            gp = '{GP0_HEADPHONE, GP1_HEADPHONE, GP2_HEADPHONE, GP3_HEADPHONE};
            cp = '{CP0_HEADPHONE, CP1_HEADPHONE, CP2_HEADPHONE, CP3_HEADPHONE};
            gg = '{GATE_GD0_HEADPHONE, GATE_GD1_HEADPHONE, GATE_GD2_HEADPHONE, GATE_GD3_HEADPHONE};
            tg = '{GATE_TD0_HEADPHONE, GATE_TD1_HEADPHONE, GATE_TD2_HEADPHONE, GATE_TD3_HEADPHONE};
            gl = '{GATE_GP0_HEADPHONE, GATE_GP1_HEADPHONE, GATE_GP2_HEADPHONE, GATE_GP3_HEADPHONE};
            cl = '{GATE_CP0_HEADPHONE, GATE_CP1_HEADPHONE, GATE_CP2_HEADPHONE, GATE_CP3_HEADPHONE};
            if (mil === 1'b1) begin
                miller_g = '{'{MILLER1_G11_HEADPHONE, MILLER1_G12_HEADPHONE}, '{MILLER1_G21_HEADPHONE, MILLER1_G22_HEADPHONE}};
                miller_c = '{'{MILLER1_C11_HEADPHONE, MILLER1_C12_HEADPHONE}, '{MILLER1_C21_HEADPHONE, MILLER1_C22_HEADPHONE}};
            end else begin
                miller_g = '{'{MILLER0_G11_HEADPHONE, MILLER0_G12_HEADPHONE}, '{MILLER0_G21_HEADPHONE, MILLER0_G22_HEADPHONE}};
                miller_c = '{'{MILLER0_C11_HEADPHONE, MILLER0_C12_HEADPHONE}, '{MILLER0_C21_HEADPHONE, MILLER0_C22_HEADPHONE}};
            end
        end

        for (m = 0; m < NODES; m++) begin
            for (n = 0; n < NODES; n++) begin
                g[m][n] = 0.0;
                c[m][n] = 0.0;
            end
            for (n = 0; n < INPUTS; n++) b[m][n] = 0.0;
        end

        // feedback network, with gm1's input capacitance at INN
        g[INN][INN]   += 1.0 / RIN;
        b[INN][U_IN]   = 1.0 / RIN;
        stamp_g(INN, NOUT, 1.0 / RF);
        c[INN][INN]   += cin;

        // gm1: current gm1 (INN - error) into O1, or its limit
        if (which == 0) begin
            g[O1][INN]     -= gm1;
            b[O1][U_ERROR]  = -gm1;
        end else begin
            b[O1][U_LIMIT]  = 1.0;
        end
        g[O1][O1] += go1;
        c[O1][O1] += co1n + CO1;

        // gm2: O2 follows O1
        g[O2][O1] -= gm2;
        g[O2][O2] += go2;
        c[O2][O2] += co2;
        stamp_c(O1, O2, cf2);

        // classab and gm3, direct part
        port = '{O2, NOUT};
        for (m = 0; m < 2; m++)
            for (n = 0; n < 2; n++) begin
                g[port[m]][port[n]] += direct_g[m][n];
                c[port[m]][port[n]] += direct_c[m][n];
            end

        // Path through the class-AB control: two states x1, x2 for each of
        // O2, OUT and J, with tau x1' = x2 and tau x2' + x2 / Q + x1 = d, so
        // that x1 = d / D(s) and s x1 = x2 / tau. J's states take the pole
        // pair fitted to the entries that J drives.
        driver       = '{O2, NOUT, J};
        pair_tau     = '{tau, tau, tau_gate};
        pair_damping = '{damping, damping, damping_gate};
        for (k = 0; k < 3; k++) begin
            state = AB + 2 * k;
            c[state][state]         += pair_tau[k];
            g[state][state + 1]     -= 1.0;
            c[state + 1][state + 1] += pair_tau[k];
            g[state + 1][state + 1] += pair_damping[k];
            g[state + 1][state]     += 1.0;
            g[state + 1][driver[k]] -= 1.0;
        end
        for (m = 0; m < 2; m++) begin
            for (n = 0; n < 2; n++) begin
                g[port[m]][AB + 2 * n]     += path_r0[m][n];
                g[port[m]][AB + 2 * n + 1] += path_r1[m][n] / tau;
            end
            // the current J at GP reaches the ports
            g[port[m]][J]         += kick_d0[m];
            c[port[m]][J]         += kick_d1[m];
            g[port[m]][AB + 4]    += kick_r0[m];
            g[port[m]][AB + 5]    += kick_r1[m] / tau_gate;
        end

        // GP as the stage sets it from O2, OUT and J
        g[GP][GP] += 1.0;
        for (n = 0; n < 2; n++) begin
            g[GP][port[n]]       -= gate_d0[n];
            c[GP][port[n]]       -= gate_d1[n];
            g[GP][AB + 2 * n]     -= gate_r0[n];
            g[GP][AB + 2 * n + 1] -= gate_r1[n] / tau;
        end
        g[GP][J]      -= z_d0;
        c[GP][J]      -= z_d1;
        g[GP][AB + 4] -= z_r0;
        g[GP][AB + 5] -= z_r1 / tau_gate;

        // Cells at GP draw -J: the selected class's unit in series with its
        // blocking capacitance, and the cells' own load. A unit that the fit
        // reads as off has its inner node tied to zero.
        best = 3;
        for (k = 3; k >= 0; k--)
            if (seg[k] === 1'b1) best = k;
        g[J][J]  += 1.0;
        g[J][GP] += gl[best];
        c[J][GP] += cl[best];
        for (k = 0; k < 4; k++) begin
            if (gg[k] * tg[k] > 0.0) c[GATE + k][GATE + k] += gg[k] * tg[k];
            else                      g[GATE + k][GATE + k] += 1.0;
            if (seg[k] === 1'b1 && gg[k] > 0.0) begin
                g[J][GP]              += gg[k];
                g[J][GATE + k]        -= gg[k];
                g[GATE + k][GATE + k] += gg[k];
                g[GATE + k][GP]       -= gg[k];
            end
        end

        // load, the output stage's nonlinear current, and inner damping at
        // OUT
        b[NOUT][U_EXCESS] = 1.0;
        g[NOUT][NOUT] += 1.0 / RLOAD;
        c[NOUT][NOUT] += CLOAD;
        stamp_c(O2, NOUT, CD2);

        // Nested Miller: CC1 from O1 to OUT, and CCX from OUT to the node
        // CCX, which the miller cell joins to O1 with MIL high and holds by
        // its follower of O1 with MIL low.
        stamp_c(O1, NOUT, CC1);
        stamp_c(NCCX, NOUT, CCX);
        miller_port = '{O1, NCCX};
        for (m = 0; m < 2; m++)
            for (n = 0; n < 2; n++) begin
                g[miller_port[m]][miller_port[n]] += miller_g[m][n];
                c[miller_port[m]][miller_port[n]] += miller_c[m][n];
            end

        // Damping at O2. The lowest selected segment sets the cell's own
        // load, and an unselected segment's inner node follows O2 (build).
        g[O2][O2] += gp[best];
        c[O2][O2] += cp[best];
        for (k = 0; k < 4; k++) begin
            c[DAMP + k][DAMP + k] += gd[k] * td[k];
            if (seg[k] === 1'b1) stamp_g(O2, DAMP + k, gd[k]);
        end
    endtask

    // P = (G + C/dt)^-1 C/dt and Q = (G + C/dt)^-1 B, by Gauss-Jordan
    task automatic invert(input int which);
        real pivot, factor, magnitude, largest;
        int  k, m, n, best;

        for (m = 0; m < NODES; m++)
            for (n = 0; n < NODES; n++) begin
                a[m][n]         = g[m][n] + c[m][n] / dt;
                a[m][NODES + n] = (m == n) ? 1.0 : 0.0;
            end
        for (k = 0; k < NODES; k++) begin
            best    = k;
            largest = (a[k][k] < 0) ? -a[k][k] : a[k][k];
            for (m = k + 1; m < NODES; m++) begin
                magnitude = (a[m][k] < 0) ? -a[m][k] : a[m][k];
                if (magnitude > largest) begin
                    best    = m;
                    largest = magnitude;
                end
            end
            if (best != k)
                for (n = 0; n < 2 * NODES; n++) begin
                    factor     = a[k][n];
                    a[k][n]    = a[best][n];
                    a[best][n] = factor;
                end
            pivot = a[k][k];
            if (pivot == 0.0) $fatal(1, "piccolo_drive: singular network");
            for (n = 0; n < 2 * NODES; n++) a[k][n] /= pivot;
            for (m = 0; m < NODES; m++)
                if (m != k) begin
                    factor = a[m][k];
                    if (factor != 0.0)
                        for (n = 0; n < 2 * NODES; n++) a[m][n] -= factor * a[k][n];
                end
        end
        for (m = 0; m < NODES; m++) begin
            for (n = 0; n < INPUTS; n++) begin
                q[m][n] = 0.0;
                for (k = 0; k < NODES; k++) q[m][n] += a[m][NODES + k] * b[k][n];
            end
            for (n = 0; n < NODES; n++) begin
                p[m][n] = 0.0;
                for (k = 0; k < NODES; k++) p[m][n] += a[m][NODES + k] * c[k][n] / dt;
            end
        end

        // P's nonzero terms among the live nodes only. Terms below 1e-30
        // are roundoff and are dropped.
        for (m = 0; m < NODES; m++) begin
            force_in[which * NODES + m]   = q[m][U_IN];
            force_bend[which * NODES + m] = q[m][U_EXCESS];
            force_more[which * NODES + m] = (which == 0) ? q[m][U_ERROR] : q[m][U_LIMIT];
        end
        terms[which] = 0;
        for (m = 0; m < NODES; m++)
            for (n = 0; n < NODES; n++)
                if (live[m] && live[n] && (p[m][n] > 1.0e-30 || p[m][n] < -1.0e-30)) begin
                    term_row[which * NODES * NODES + terms[which]]   = m;
                    term_col[which * NODES * NODES + terms[which]]   = n;
                    term_value[which * NODES * NODES + terms[which]] = p[m][n];
                    terms[which]++;
                end
    endtask

    task automatic build();
        bit line_range;
        bit conducting;
        int best;
        bit was_live [0:NODES-1];

        line_range    = (rng === 1'b1);
        gm1           = line_range ? GM1_LINE           : GM1_HEADPHONE;
        i1_up         = line_range ? I1_UP_LINE         : I1_UP_HEADPHONE;
        i1_down       = line_range ? I1_DOWN_LINE       : I1_DOWN_HEADPHONE;
        iout_source   = line_range ? IOUT_SOURCE_LINE   : IOUT_SOURCE_HEADPHONE;
        iout_sink     = line_range ? IOUT_SINK_LINE     : IOUT_SINK_HEADPHONE;
        headroom_high = line_range ? HEADROOM_HIGH_LINE : HEADROOM_HIGH_HEADPHONE;
        headroom_low  = line_range ? HEADROOM_LOW_LINE  : HEADROOM_LOW_HEADPHONE;
        if (line_range) begin
            nl_v = '{NL_V0_LINE, NL_V1_LINE, NL_V2_LINE, NL_V3_LINE, NL_V4_LINE, NL_V5_LINE,
                     NL_V6_LINE, NL_V7_LINE, NL_V8_LINE, NL_V9_LINE, NL_V10_LINE, NL_V11_LINE,
                     NL_V12_LINE, NL_V13_LINE, NL_V14_LINE, NL_V15_LINE, NL_V16_LINE};
            nl_i = '{NL_I0_LINE, NL_I1_LINE, NL_I2_LINE, NL_I3_LINE, NL_I4_LINE, NL_I5_LINE,
                     NL_I6_LINE, NL_I7_LINE, NL_I8_LINE, NL_I9_LINE, NL_I10_LINE, NL_I11_LINE,
                     NL_I12_LINE, NL_I13_LINE, NL_I14_LINE, NL_I15_LINE, NL_I16_LINE};
        end else begin
            nl_v = '{NL_V0_HEADPHONE, NL_V1_HEADPHONE, NL_V2_HEADPHONE, NL_V3_HEADPHONE,
                     NL_V4_HEADPHONE, NL_V5_HEADPHONE, NL_V6_HEADPHONE, NL_V7_HEADPHONE,
                     NL_V8_HEADPHONE, NL_V9_HEADPHONE, NL_V10_HEADPHONE, NL_V11_HEADPHONE,
                     NL_V12_HEADPHONE, NL_V13_HEADPHONE, NL_V14_HEADPHONE, NL_V15_HEADPHONE,
                     NL_V16_HEADPHONE};
            nl_i = '{NL_I0_HEADPHONE, NL_I1_HEADPHONE, NL_I2_HEADPHONE, NL_I3_HEADPHONE,
                     NL_I4_HEADPHONE, NL_I5_HEADPHONE, NL_I6_HEADPHONE, NL_I7_HEADPHONE,
                     NL_I8_HEADPHONE, NL_I9_HEADPHONE, NL_I10_HEADPHONE, NL_I11_HEADPHONE,
                     NL_I12_HEADPHONE, NL_I13_HEADPHONE, NL_I14_HEADPHONE, NL_I15_HEADPHONE,
                     NL_I16_HEADPHONE};
        end
        // live nodes; a unit's inner node that comes alive starts where its
        // follower held it
        best = 3;
        for (int k = 3; k >= 0; k--)
            if (seg[k] === 1'b1) best = k;
        conducting = line_range
            ? (GATE_GD0_LINE != 0.0 || GATE_GD1_LINE != 0.0 || GATE_GD2_LINE != 0.0 || GATE_GD3_LINE != 0.0 ||
               GATE_GP0_LINE != 0.0 || GATE_GP1_LINE != 0.0 || GATE_GP2_LINE != 0.0 || GATE_GP3_LINE != 0.0 ||
               GATE_CP0_LINE != 0.0 || GATE_CP1_LINE != 0.0 || GATE_CP2_LINE != 0.0 || GATE_CP3_LINE != 0.0)
            : (GATE_GD0_HEADPHONE != 0.0 || GATE_GD1_HEADPHONE != 0.0 || GATE_GD2_HEADPHONE != 0.0 ||
               GATE_GD3_HEADPHONE != 0.0 || GATE_GP0_HEADPHONE != 0.0 || GATE_GP1_HEADPHONE != 0.0 ||
               GATE_GP2_HEADPHONE != 0.0 || GATE_GP3_HEADPHONE != 0.0 || GATE_CP0_HEADPHONE != 0.0 ||
               GATE_CP1_HEADPHONE != 0.0 || GATE_CP2_HEADPHONE != 0.0 || GATE_CP3_HEADPHONE != 0.0);
        for (int m = 0; m < NODES; m++) was_live[m] = live[m];
        for (int m = 0; m < NODES; m++) live[m] = 1'b1;
        for (int k = 0; k < 4; k++) begin
            live[DAMP + k] = (seg[k] === 1'b1);
            live[GATE + k] = (seg[k] === 1'b1) && conducting;
            if (live[DAMP + k] && !was_live[DAMP + k]) v[DAMP + k] = v[O2];
            if (live[GATE + k] && !was_live[GATE + k]) v[GATE + k] = v[GP];
        end
        if (!conducting) begin
            live[J]      = 1'b0;
            live[AB + 4] = 1'b0;
            live[AB + 5] = 1'b0;
            v[J]      = 0.0;
            v[AB + 4] = 0.0;
            v[AB + 5] = 0.0;
        end
        live_count = 0;
        for (int m = 0; m < NODES; m++)
            if (live[m]) begin
                live_node[live_count] = m;
                live_count++;
            end

        for (int which = 0; which < 2; which++) begin
            assemble(which);
            invert(which);
        end
    endtask

    // One backward-Euler step of the system active, with the output
    // stage's nonlinear current solved for O2 at the end of the step
    task take_step();
        base = active * NODES;
        more = (active == 0) ? error_in : limited;
        for (int i = 0; i < live_count; i++) begin
            node       = live_node[i];
            next[node] = force_in[base + node] * u_in + force_bend[base + node] * excess
                       + force_more[base + node] * more;
        end
        base = active * NODES * NODES;
        for (int k = 0; k < terms[active]; k++)
            next[term_row[base + k]] += term_value[base + k] * v[term_col[base + k]];
        base    = active * NODES;
        o2_next = next[O2] / (1.0 - force_bend[base + O2] * bend);
        for (int i = 0; i < live_count; i++) begin
            node        = live_node[i];
            next[node] += force_bend[base + node] * bend * o2_next;
        end
    endtask

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------
    initial begin
        dt          = STEP * 1.0e-12;
        seed        = SEED;
        noise_sigma = NOISE_DENSITY * $sqrt(0.5 / dt);
        for (int m = 0; m < NODES; m++) begin
            v[m]    = 0.0;
            next[m] = 0.0;
            live[m] = 1'b0;
        end
        rebuild = 1;
        OUT     = 0.0;
    end

    always #(STEP) begin
        if (rebuild) begin
            build();
            rebuild = 0;
        end

        u_in     = IN - VREF;
        error_in = OFFSET;
        if (NOISE_DENSITY > 0.0)
            error_in += noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

        // The output stage's nonlinear current into OUT is tabled against
        // O2. It is linearised about O2 of the last step, i = f0 + f1 (v - v0),
        // and f1 v enters the step as a rank-one change of the network
        // (Sherman-Morrison), so that the steep side of the table stays
        // implicit. Outside the table the end segments go on.
        segment = 0;
        while (segment < 15 && v[O2] > nl_v[segment + 1]) segment++;
        bend   = (nl_i[segment + 1] - nl_i[segment]) / (nl_v[segment + 1] - nl_v[segment]);
        excess = nl_i[segment] + bend * (v[O2] - nl_v[segment]) - bend * v[O2];

        active = 0;
        take_step();
        i1 = gm1 * (next[INN] - error_in);
        if (i1 > i1_up || i1 < -i1_down) begin
            // gm1 at its largest current slews O1 and, through the Miller
            // capacitors, OUT; the step is then taken again with that current
            limited = (i1 > 0.0) ? i1_up : -i1_down;
            active  = 1;
            take_step();
        end

        // Output swing, then the array's current into the load, as the
        // output stage's sweep gives them at the corner
        swing_high = VDD - headroom_high - VREF;
        swing_low  = VSS + headroom_low - VREF;
        if (next[NOUT] > swing_high) next[NOUT] = swing_high;
        if (next[NOUT] < swing_low)  next[NOUT] = swing_low;
        low  = (-iout_sink   + CLOAD * v[NOUT] / dt) / (1.0 / RLOAD + CLOAD / dt);
        high = ( iout_source + CLOAD * v[NOUT] / dt) / (1.0 / RLOAD + CLOAD / dt);
        if (next[NOUT] > high) next[NOUT] = high;
        if (next[NOUT] < low)  next[NOUT] = low;

        // inner nodes stay inside the rails
        for (int m = O1; m <= O2; m++) begin
            if (next[m] >  VDD - VSS) next[m] =  VDD - VSS;
            if (next[m] < -(VDD - VSS)) next[m] = -(VDD - VSS);
        end

        for (int i = 0; i < live_count; i++) v[live_node[i]] = next[live_node[i]];
        OUT <= VREF + v[NOUT];
    end
endmodule
