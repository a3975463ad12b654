// splitmix64 random numbers of the logic benches, included inside a bench module, which sets
// random_state at the start of each seed or run and declares PI.
longint unsigned random_state;

function automatic longint unsigned next64();
  longint unsigned z;
  random_state = random_state + 64'h9E3779B97F4A7C15;
  z = random_state;
  z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
  z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
  return z ^ (z >> 31);
endfunction

function automatic real uniform_open();
  return (real'(next64() >> 11) + 1.0) / 9007199254740992.0;
endfunction

function automatic real gauss();
  real radius;
  radius = $sqrt(-2.0 * $ln(uniform_open()));
  return radius * $cos(2.0 * PI * uniform_open());
endfunction

function automatic int pick(input int low, input int high);
  return low + int'(next64() % (64'(high) - 64'(low) + 64'd1));
endfunction
