// Shared constants and the seeded noise source of the real-number model
package model_pkg;
  localparam real NEVER = 1.0e3;
  localparam real REFERENCE_PERIOD = 3.2e-9;

  // xorshift64*, then Box-Muller. A zero state would stick at zero, so it is replaced.
  function automatic longint unsigned next_state(longint unsigned state);
    longint unsigned x;
    x = (state == 0) ? 64'h9e3779b97f4a7c15 : state;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    return x;
  endfunction

  function automatic real uniform(longint unsigned state);
    longint unsigned scrambled;
    scrambled = state * 64'h2545f4914f6cdd1d;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(longint unsigned first, longint unsigned second);
    return $sqrt(-2.0 * $ln(uniform(first))) * $cos(6.283185307179586 * uniform(second));
  endfunction

  function automatic real earliest(real a, real b);
    return (a < b) ? a : b;
  endfunction
endpackage
