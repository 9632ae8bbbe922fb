// Model bench for the 4/5 core
`timescale 1ps/1fs

module core45_bench;
  import prescaler_model_pkg::*;

  logic tick = 1'b0;
  logic m = 1'b0;
  logic preset_enable = 1'b0;
  real step, code, vdd, amplitude, clock_pole, frequency, start;
  real source = 0.0;
  real ck = 0.0;
  real q2;

  core45_model dut (.tick(tick), .ck(ck), .m(m), .code(code), .vdd(vdd), .preset_enable(preset_enable), .q2(q2));
  toggle_model toggle (.tick(tick), .q2(q2), .code(code), .vdd(vdd), .preset_enable(preset_enable), .b0());

  initial begin
    step = param("step", 0.5);
    code = param("code", 13.0);
    vdd = param("vdd", 1.8);
    amplitude = param("clock_amplitude", 0.3);
    clock_pole = param("clock_pole_hz", 20e9);
    frequency = param("bench_frequency", 2.5e9);
    start = 0.0;
  end

  always #(step / 2.0) tick = ~tick;

  // differential sine clock behind the source's pole
  always @(posedge tick) begin
    source = 2.0 * amplitude * $sin(2.0 * 3.14159265358979 * frequency * ($realtime - start) * 1e-12);
    ck <= source + (ck - source) * $exp(-step * 1e-12 * 2.0 * 3.14159265358979 * clock_pole);
  end

  // crossings of the clock and of every latch output, interpolated between ticks
  real last_ck, last_q[0:7], values[0:7];
  real rise_ck, fall_ck, rise_q2, fall_q2;
  real delay_sum[0:7];
  int delay_count[0:7];
  real q2_rises[$];
  logic measuring = 1'b0;

  function automatic real crossing(input real earlier, input real later);
    return $realtime - step + step * earlier / (earlier - later);
  endfunction

  always @(posedge tick) begin
    values[0] = -dut.ff1_master;
    values[1] = dut.q1;
    values[2] = dut.m2;
    values[3] = q2;
    values[4] = -dut.ff3_master;
    values[5] = dut.q3;
    values[6] = toggle.b0;
    if (last_ck < 0.0 && ck >= 0.0) rise_ck = crossing(last_ck, ck);
    if (last_ck >= 0.0 && ck < 0.0) fall_ck = crossing(last_ck, ck);
    if (last_q[3] >= 0.0 && q2 < 0.0) fall_q2 = crossing(last_q[3], q2);
    if (last_q[3] < 0.0 && q2 >= 0.0) q2_rises.push_back(crossing(last_q[3], q2));
    for (int k = 0; k < 7; k++) begin
      if (measuring && ((last_q[k] < 0.0) != (values[k] < 0.0))) begin
        // masters open on the clock's falling crossing, slaves on its rising one, the toggle on Q2 falling
        if (k == 6) delay_sum[k] += crossing(last_q[k], values[k]) - fall_q2;
        else if (k % 2 == 0 && k != 3) delay_sum[k] += crossing(last_q[k], values[k]) - fall_ck;
        else delay_sum[k] += crossing(last_q[k], values[k]) - rise_ck;
        delay_count[k]++;
      end
      last_q[k] = values[k];
    end
    last_ck = ck;
  end

  // run one trial from state 000: M low for 20 input periods, then high
  task automatic trial(input real trial_frequency, input real periods);
    real period;
    period = 1e12 / trial_frequency;
    frequency = trial_frequency;
    m = 1'b0;
    preset_enable = 1'b1;
    q2_rises.delete();
    repeat (4) @(posedge tick);
    start = $realtime;
    preset_enable = 1'b0;
    fork
      begin
        #(20.0 * period) m = 1'b1;
      end
      begin
        #(periods * period);
      end
    join
  endtask

  // worst Q2 period error against 4 input periods with M low and 5 with M high
  function automatic real modulus_error(input real period);
    real low_first, high_first, worst;
    int low_index, high_index;
    low_index = -1;
    high_index = -1;
    foreach (q2_rises[k]) begin
      if (low_index < 0 && q2_rises[k] > start + 6.0 * period) low_index = k;
      if (high_index < 0 && q2_rises[k] > start + 30.0 * period) high_index = k;
    end
    if (low_index < 0 || high_index < 0 || high_index + 3 >= q2_rises.size() || low_index + 3 >= high_index + 1)
      return 10.0;
    worst = (q2_rises[low_index + 3] - q2_rises[low_index]) / (3.0 * period) - 4.0;
    if (worst < 0.0) worst = -worst;
    high_first = (q2_rises[high_index + 3] - q2_rises[high_index]) / (3.0 * period) - 5.0;
    if (high_first < 0.0) high_first = -high_first;
    if (high_first > worst) worst = high_first;
    return worst;
  endfunction

  initial begin
    string task_name;
    real low, high, middle, error;
    int steps;
    #0;
    if (!$value$plusargs("task=%s", task_name)) task_name = "fmax";

    // delays at the bench frequency, measured as in the transistor core's deck
    if (task_name == "delay") begin
      for (int k = 0; k < 8; k++) begin
        delay_sum[k] = 0.0;
        delay_count[k] = 0;
      end
      fork
        trial(param("bench_frequency", 2.5e9), 44.0);
        begin
          #3000 measuring = 1'b1;
        end
      join
      $display("model_delay_or_ps = %0.3f", (delay_sum[0] + delay_sum[4]) / (delay_count[0] + delay_count[4]));
      $display("model_delay_latch_ps = %0.3f",
               (delay_sum[1] + delay_sum[2] + delay_sum[5]) / (delay_count[1] + delay_count[2] + delay_count[5]));
      $display("model_delay_q2_ps = %0.3f", delay_sum[3] / delay_count[3]);
      $display("model_delay_toggle_ps = %0.3f", delay_sum[6] / delay_count[6]);
      $display("model_delay_count = %0d", delay_count[0] + delay_count[1] + delay_count[2] + delay_count[3]);
    end

    // bisect on the input frequency with a fixed step count
    if (task_name == "fmax") begin
      low = param("search_low", 2e9);
      high = param("search_high", 12e9);
      steps = int'(param("search_steps", 7.0));
      trial(low, 55.0);
      error = modulus_error(1e12 / low);
      if (error >= 0.25) begin
        $display("model fmax: the core fails at the low end of the search, error %0.3f", error);
        $fatal(1);
      end
      for (int k = 0; k < steps; k++) begin
        middle = 0.5 * (low + high);
        trial(middle, 55.0);
        error = modulus_error(1e12 / middle);
        $display("model fmax step %0d: fin = %0.4e error = %0.4f", k, middle, error);
        if (error < 0.25) low = middle;
        else high = middle;
      end
      $display("model_fmax_ghz = %0.5f", low / 1e9);
    end
    $finish;
  end
endmodule
