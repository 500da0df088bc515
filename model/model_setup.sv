// Fitted block parameters of one corner and the settings of the running case
package model_setup;
  localparam int BANDS = 16;
  localparam int CODES = 1024;
  localparam int DRAWS = 17;
  localparam int BIAS_POINTS = 64;

  // TDC
  real tdc_step;
  real tdc_offset;
  real tdc_timeout;           // steps from the first edge to the sample clock's own timeout
  real pfd_reset;

  // DAC, ring and bank: frequency f = a + b (u - 1) + c (u - 1)^2 of the DAC current u, relative to
  // the nominal draw at code 512, and a power law below the current of code 0
  real band_a [BANDS];
  real band_b [BANDS];
  real band_c [BANDS];
  real band_floor [BANDS];
  real band_exponent [BANDS];
  real dac_current [DRAWS][CODES];
  real ring_start;
  real code_delay;

  // Divider
  real divider_delay;
  int  divider_first;         // ring edges to the first divided edge after release, less N + 1
  real divider_high;

  // Bias: DAC current relative to its final value with settle held, every bias_interval
  real bias_level [BIAS_POINTS];
  real bias_interval;
  real bias_injection;
  real bias_slow;
  real bias_drift;            // error that the filter settles to once settle is low
  real bias_start;            // error at restart: 1 from a discharged filter

  // Noise, each as a standard deviation
  real ring_jitter_cycle;     // white FM, phase of one ring cycle, in cycles
  real current_noise;         // DAC and bias current, relative frequency, white a reference cycle

  // Running case
  int  draw;
  real speed;
  real gain_factor;
  int  noise_on;
  longint unsigned seed;
  int  silent_divider;
  int  edge_file;
endpackage
