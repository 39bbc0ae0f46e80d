// Real-number model of the ARLEM loop. Every parameter is a plusarg in SI units, fitted by
// arlem.fit from block runs at one corner. Time advances in steps of ts/steps from each strobe.
// x1, vg and y are differential voltages, and a high bit takes charge off x1.
module arlem_model;

  // loop and run
  real ts;                  // period (s)
  integer steps;            // steps per period
  integer periods;          // periods written
  integer settle;           // periods run before the first one written
  longint unsigned state;   // noise generator
  string out_file;

  // input (V): dc + amplitude sin(2 pi cycles n + phase), plus white noise of sigma per period
  real dc, amplitude, cycles, phase, sigma;

  // first integrator: kin u + kin2 u^2 + kin3 u^3 + x1 (kin_x1x1 x1 u + kin2_x1 u^2) is the rate of x1
  // (V/s per V); every term but kin u holds its value at the edge of the fit's input span beyond
  // it. err0..err3 the rate error in x1
  real kin, kin2, kin3, input_span, kin_x1x1, kin2_x1, err0, err1, err2, err3;

  // dac: one period moves x1 by +-(charge + charge_square u^2 + charge_x1 x1 u + sym(x1)) + asym(x1)
  // in four packets of time constant tau. The packet of slot 0 starts ts/4 after the strobe and lasts
  // 3 ts/8, those of slots 1 to 3 start (2k+1) ts/8 after it and last ts/4. err, sym and asym hold their value at the edge of the fit's span of x1 beyond it.
  // A packet of sign s with s x1 > 0 drives the lower ota output further down. push adds
  // s (push4 (s x1)^4 + push5 (s x1)^5) to its charge, held at the same edge.
  real charge, charge_square, charge_x1, sym1, sym2, sym3, asym0, asym1, asym2, asym3, push4, push5, tau, span;

  // ota: x1 rate gbw vg, limited to slew; beta = C1 / (C1 + summing node's own C)
  real gbw, slew, beta;

  // gm-C: g(x1) = knee tanh(x1 / knee), vc2 rate w2 g - leak y, zero branch rz g behind a pole
  // of tzero, y clipped to +-ylimit
  real w2, knee, rz, tzero, leak, ylimit;

  // comparator
  real threshold;

  real x1, vg, vc2, zero_branch, y, level;
  integer bit_now, bit_last;

  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    return radius * $cos(angle);
  endfunction

  // share of a packet's charge that falls in [lo, hi], the packet starting at start
  function automatic real packet(real lo, real hi, real start, real length);
    real a, b;
    a = (lo > start) ? lo : start;
    b = (hi < start + length) ? hi : start + length;
    if (b <= a) return 0.0;
    return ($exp(-(a - start) / tau) - $exp(-(b - start) / tau)) / (1.0 - $exp(-length / tau));
  endfunction

  function automatic real dac_step(real lo, real hi, integer bit_value, integer previous, real level, real held);
    real share, previous_share, sign, previous_sign, per_packet, pushed;
    share = packet(lo, hi, ts / 4.0, 3.0 * ts / 8.0);
    for (int k = 1; k < 4; k++) share += packet(lo, hi, (2 * k + 1) * ts / 8.0, ts / 4.0);
    // the last packet of the period before runs on past this strobe
    previous_share = packet(lo + ts, hi + ts, 7.0 * ts / 8.0, ts / 4.0);
    sign = (bit_value != 0) ? -1.0 : 1.0;
    previous_sign = (previous != 0) ? -1.0 : 1.0;
    per_packet = 0.25 * (charge + held * (charge_square * held + charge_x1 * level)
                         + level * (sym1 + level * (sym2 + level * sym3)));
    // s (push4 (s x1)^4 + push5 (s x1)^5), each packet with its own bit
    pushed = 0.25 * level * level * level * level
           * ((share * sign + previous_share * previous_sign) * push4 + (share + previous_share) * level * push5);
    return (share * sign + previous_share * previous_sign) * per_packet
         + 0.25 * (share + previous_share) * (asym0 + level * (asym1 + level * (asym2 + level * asym3)))
         + pushed;
  endfunction

  function automatic real arg(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic real need(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("arlem_model: plusarg %s is missing", name);
      $fatal(1);
    end
    return value;
  endfunction

  initial begin
    integer fd, seed;
    real h, t, u, held, noise, dx1, g, drive, lag;

    ts = need("ts");
    steps = $rtoi(need("steps"));
    periods = $rtoi(need("periods"));
    settle = $rtoi(arg("settle", 0.0));
    seed = $rtoi(arg("seed", 1.0));
    dc = arg("dc", 0.0);
    amplitude = arg("amplitude", 0.0);
    cycles = arg("cycles", 0.0);
    phase = arg("phase", 0.0);
    sigma = arg("sigma", 0.0);
    kin = need("kin"); kin2 = need("kin2"); kin3 = need("kin3");
    input_span = need("input_span");
    kin_x1x1 = need("kin_x1x1"); kin2_x1 = need("kin2_x1");
    err0 = need("err0"); err1 = need("err1"); err2 = need("err2"); err3 = need("err3");
    charge = need("charge"); charge_square = need("charge_square"); charge_x1 = need("charge_x1");
    sym1 = need("sym1"); sym2 = need("sym2"); sym3 = need("sym3");
    asym0 = need("asym0"); asym1 = need("asym1"); asym2 = need("asym2"); asym3 = need("asym3");
    push4 = need("push4"); push5 = need("push5");
    tau = need("tau");
    span = need("span");
    gbw = need("gbw"); slew = need("slew"); beta = need("beta");
    w2 = need("w2"); knee = need("knee"); rz = need("rz"); tzero = need("tzero"); leak = need("leak");
    ylimit = need("ylimit");
    threshold = need("threshold");
    x1 = arg("x1", 0.0);
    vc2 = arg("vc2", 0.0);
    bit_now = $rtoi(arg("bit", 0.0));
    if (!$value$plusargs("out=%s", out_file)) out_file = "bits.txt";

    // seed 0 would stay 0
    state = 64'h9E3779B97F4A7C15 ^ (64'(seed) * 64'hBF58476D1CE4E5B9);
    if (state == 0) state = 1;

    vg = 0.0;
    bit_last = bit_now;
    zero_branch = knee * $tanh(x1 / knee);
    y = vc2 + rz * zero_branch;
    h = ts / steps;
    lag = 1.0 - $exp(-h / tzero);
    fd = $fopen(out_file, "w");

    for (int n = -settle; n < periods; n++) begin
      noise = sigma * gaussian();
      for (int k = 0; k < steps; k++) begin
        t = k * h;
        u = dc + amplitude * $sin(6.283185307179586 * cycles * (n + t / ts) + phase) + noise;

        // first integrator: input, its error and the dac's packets land on the summing node
        level = (x1 > span) ? span : ((x1 < -span) ? -span : x1);
        held = (u > input_span) ? input_span : ((u < -input_span) ? -input_span : u);
        drive = (kin * u + held * held * (kin2 + held * kin3) + level * held * (kin_x1x1 * level + kin2_x1 * held)
                 + err0 + level * (err1 + level * (err2 + level * err3))) * h
              + dac_step(t, t + h, bit_now, bit_last, level, held);
        dx1 = slew * $tanh(gbw * vg / slew) * h;
        x1 += dx1;
        vg += beta * (drive - dx1);

        // gm-C with its zero
        g = knee * $tanh(x1 / knee);
        zero_branch += (g - zero_branch) * lag;
        vc2 += (w2 * g - leak * y) * h;
        y = vc2 + rz * zero_branch;
        if (y > ylimit) begin
          vc2 -= y - ylimit;
          y = ylimit;
        end else if (y < -ylimit) begin
          vc2 -= y + ylimit;
          y = -ylimit;
        end
      end

      // strobe
      if (n >= 0) begin
        $fwrite(fd, "%0d", bit_now);
        if (n % 64 == 63) $fwrite(fd, "\n");
      end
      bit_last = bit_now;
      bit_now = (y > threshold) ? 1 : 0;
    end
    $fclose(fd);
    $finish;
  end

endmodule
