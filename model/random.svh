// Seeded Gaussian draws

  // Keep the generator in plain 64-bit arithmetic so that Verilator and Icarus give the same draws.
  logic [63:0] random_state;

  // Advance a splitmix64 sequence
  function automatic logic [63:0] random_word();
    logic [63:0] mixed;
    random_state = random_state + 64'h9e3779b97f4a7c15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    return mixed ^ (mixed >> 31);
  endfunction

  // Map to (0, 1]
  function automatic real random_uniform();
    return (real'(random_word() >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw one Box-Muller normal
  function automatic real random_gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(random_uniform()));
    return radius * $cos(6.283185307179586 * random_uniform());
  endfunction
