// example values for development, not from a transistor run
localparam real STEP        = 5e-9;
localparam real VCM         = 0.6;
localparam real VDD_NOM     = 1.2;
localparam real VOUT_OFFSET = 0.0;

// 1 MHz range
localparam real GM1_HIGH = 20e-6;
localparam real GM2_HIGH = 20e-6;
localparam real GO1_HIGH = 0.1e-6;
localparam real GO2_HIGH = 0.1e-6;
localparam real C1_HIGH  = 1.21e-12;
localparam real CP1_HIGH = 0.06e-12;
localparam real C2_HIGH  = 4.9e-12;
localparam real CX1_HIGH = 0.0;
localparam real CX2_HIGH = 0.0;

// 250 kHz range
localparam real GM1_LOW = 20e-6;
localparam real GM2_LOW = 20e-6;
localparam real GO1_LOW = 0.1e-6;
localparam real GO2_LOW = 0.1e-6;
localparam real C1_LOW  = 4.84e-12;
localparam real CP1_LOW = 0.24e-12;
localparam real C2_LOW  = 19.6e-12;
localparam real CX1_LOW  = 0.0;
localparam real CX2_LOW  = 0.0;

localparam real INIT_GM_RATIO = 0.3;
localparam real A3            = 2.0;
localparam real BUF_GAIN      = 0.995;
localparam real BUF_POLE      = 15e6;

// supply coupling
localparam real G_VDD1  = 0.0;
localparam real C_VDD1  = 20e-15;
localparam real G_VDD2  = 0.05e-6;
localparam real C_VDD2  = 5e-15;
localparam real BUF_VDD = 3e-3;

localparam real NOISE_HIGH = 200e-9;
localparam real NOISE_LOW  = 200e-9;
localparam int  NOISE_SEED = 1;

// trim ratios, 6.45% steps
localparam int  TRIM_REF    = 4;
localparam real TRIM_RATIO0 = 0.779;
localparam real TRIM_RATIO1 = 0.829;
localparam real TRIM_RATIO2 = 0.882;
localparam real TRIM_RATIO3 = 0.939;
localparam real TRIM_RATIO4 = 1.0;
localparam real TRIM_RATIO5 = 1.065;
localparam real TRIM_RATIO6 = 1.133;
localparam real TRIM_RATIO7 = 1.206;
