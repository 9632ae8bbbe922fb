// Long-run bench for the prescaler model
`timescale 1ps/1fs

module prescaler_bench;
  import prescaler_model_pkg::*;

  logic tick = 1'b0;
  logic mc = 1'b1;
  logic preset_enable = 1'b1;
  logic out;
  real step, code, vdd0, vdd, frequency, amplitude, ripple_amplitude, ripple_frequency, ripple_edge;
  real inp = 0.0;
  real inn = 0.0;
  real idd_ma;

  prescaler_model dut (.tick(tick), .inp(inp), .inn(inn), .mc(mc), .code(code), .vdd(vdd),
                       .preset_enable(preset_enable), .out(out), .idd_ma(idd_ma));

  initial begin
    step = param("step", 10.0);
    code = param("code", 13.0);
    vdd0 = param("vdd", 1.8);
    vdd = vdd0;
    frequency = param("input_frequency", 2.5e9);
    amplitude = param("input_vpp", 0.5) / 4.0;
    ripple_amplitude = param("ripple_vpp", 0.0);
    ripple_frequency = param("ripple_frequency", 100e6);
    ripple_edge = param("ripple_edge_ps", 500.0);
  end

  always #(step / 2.0) tick = ~tick;

  // input sine and supply ripple (a square with linear edges)
  real phase;
  always @(posedge tick) begin
    inp = amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-12);
    inn = -inp;
    if (ripple_amplitude > 0.0) begin
      phase = $realtime * 1e-12 * ripple_frequency;
      phase = (phase - $floor(phase)) * 1e12 / ripple_frequency;
      if (phase < ripple_edge) vdd = vdd0 + ripple_amplitude * (phase / ripple_edge - 0.5);
      else if (phase < 0.5e12 / ripple_frequency) vdd = vdd0 + 0.5 * ripple_amplitude;
      else if (phase < 0.5e12 / ripple_frequency + ripple_edge)
        vdd = vdd0 + ripple_amplitude * (0.5 - (phase - 0.5e12 / ripple_frequency) / ripple_edge);
      else vdd = vdd0 - 0.5 * ripple_amplitude;
    end
  end

  // input periods between OUT rising edges
  real last_rise = -1.0;
  real rises[$];
  int counts[$];
  int out_rises = 0;
  always @(posedge out) begin
    out_rises++;
    if (last_rise > 0.0) counts.push_back(int'(($realtime - last_rise) * 1e-12 * frequency));
    rises.push_back($realtime);
    last_rise = $realtime;
  end

  // MC at the start and end of every swallow state, where the counter reads it
  logic swallow;
  logic mc_at_entry[$];
  logic mc_stable[$];
  real swallow_times[$];
  logic entry_level;
  logic changed;
  assign swallow = dut.counter.all_ones & dut.b0_cmos;
  always @(posedge swallow) begin
    entry_level = mc;
    changed = 1'b0;
  end
  always @(mc) if (swallow) changed = 1'b1;
  always @(negedge swallow) begin
    swallow_times.push_back($realtime);
    mc_at_entry.push_back(entry_level);
    mc_stable.push_back(!changed && mc == entry_level);
  end

  initial begin
    string task_name;
    int periods, wrong, unknown, window_low, window_high, seed, ones, search;
    real period, offset, first, low, high;
    #0;
    if (!$value$plusargs("task=%s", task_name)) task_name = "divide";
    period = 1e12 / frequency;
    repeat (4) @(posedge tick);
    preset_enable = 1'b0;

    // one period at each modulus
    if (task_name == "divide") begin
      fork
        begin
          mc = 1'b1;
          wait (out_rises == 3);
          mc = 1'b0;
          wait (out_rises == 6);
        end
        begin
          #(1000.0 * period);
          $display("divide: fewer than 6 OUT rising edges in 1000 input periods");
          $fatal(1);
        end
      join_any
      disable fork;
      $display("ratio_high = %0d", counts[1]);
      $display("ratio_low = %0d", counts[4]);
      $display("idd_ma = %0.3f", idd_ma);
    end

    // random MC, changed once an OUT period at a random phase; a count that MC did not ask for is wrong
    if (task_name == "sequence") begin
      periods = int'(param("periods", 10000.0));
      seed = int'(param("seed", 1.0));
      wrong = 0;
      unknown = 0;
      ones = 0;
      wait (out_rises == 2);
      for (int k = 0; k < periods; k++) begin
        offset = $urandom(seed) % 129;
        #(offset * period) mc = $urandom(seed) % 2;
        ones += mc;
        wait (out_rises == k + 3);
        if (k % 1000 == 999) $display("sequence: %0d periods run", k + 1);
      end
      // each count against the MC that its own swallow state read
      search = 0;
      for (int k = 0; k < counts.size(); k++) begin
        int state;
        state = -1;
        while (search < swallow_times.size() && swallow_times[search] <= rises[k]) search++;
        if (search < swallow_times.size() && swallow_times[search] <= rises[k + 1]) state = search;
        if (state < 0) begin
          wrong++;
          $display("sequence: period %0d holds no swallow state", k);
        end else if (!mc_stable[state]) begin
          if (counts[k] != 128 && counts[k] != 129) wrong++;
          unknown++;
        end else if (counts[k] != (mc_at_entry[state] ? 128 : 129)) begin
          wrong++;
          $display("sequence: period %0d counted %0d with MC %0b held", k, counts[k], mc_at_entry[state]);
        end
      end
      $display("periods = %0d", counts.size());
      $display("mc_high_share = %0.3f", 1.0 * ones / periods);
      $display("changes_in_swallow_state = %0d", unknown);
      $display("wrong_counts = %0d", wrong);
    end

    // MC changed at every input period of an OUT period, from the OUT rising edge
    if (task_name == "phase") begin
      wrong = 0;
      window_low = -1;
      window_high = -1;
      for (int shift = 0; shift < 129; shift++) begin
        mc = 1'b1;
        wait (out_rises > 0);
        @(posedge out);
        @(posedge out);
        #(shift * period) mc = 1'b0;
        @(posedge out);
        @(posedge out);
        @(posedge out);
        // the two periods after the change: the first may keep either modulus, the second must be 129
        if (counts[counts.size() - 1] != 129) wrong++;
        if (counts[counts.size() - 2] != 128 && counts[counts.size() - 2] != 129) wrong++;
        if (counts[counts.size() - 2] == 128 && counts[counts.size() - 3] == 128) begin
          if (window_low < 0) window_low = shift;
          window_high = shift;
        end
      end
      $display("late_change_first = %0d", window_low);
      $display("late_change_last = %0d", window_high);

      // then in fine steps over the input period before the first late change
      if (window_low > 0) begin
        first = -1.0;
        for (real shift = (window_low - 1) * period; shift <= window_low * period; shift += param("fine_step", 2.0)) begin
          mc = 1'b1;
          @(posedge out);
          @(posedge out);
          #(shift) mc = 1'b0;
          @(posedge out);
          @(posedge out);
          @(posedge out);
          if (counts[counts.size() - 1] != 129) wrong++;
          if (counts[counts.size() - 2] != 128 && counts[counts.size() - 2] != 129) wrong++;
          if (first < 0.0 && counts[counts.size() - 2] == 128) first = shift;
        end
        $display("read_after_out_rise_ps = %0.1f", first);
      end
      $display("wrong_counts = %0d", wrong);
    end

    // least input (peak to peak) that divides by 128 and 129, bisected at each listed frequency
    if (task_name == "sensitivity") begin
      for (int point = 0; point < int'(param("frequencies", 1.0)); point++) begin
        frequency = param($sformatf("frequency%0d", point), 2.5e9);
        period = 1e12 / frequency;
        low = 0.0;
        high = param("input_vpp_high", 1.0);
        for (int k = 0; k < int'(param("search_steps", 7.0)); k++) begin
          amplitude = 0.125 * (low + high);
          preset_enable = 1'b1;
          repeat (4) @(posedge tick);
          preset_enable = 1'b0;
          first = out_rises;
          mc = 1'b1;
          fork
            begin
              wait (out_rises == first + 3);
              mc = 1'b0;
              wait (out_rises == first + 5);
            end
            #(700.0 * period);
          join_any
          disable fork;
          if (out_rises >= first + 5 && counts[counts.size() - 3] == 128 && counts[counts.size() - 1] == 129)
            high = 0.5 * (low + high);
          else
            low = 0.5 * (low + high);
        end
        $display("least_input_vpp %0.4e = %0.4f", frequency, high);
      end
    end

    // OUT rising edges against a clean run, read by the caller from the printed edge list
    if (task_name == "edges") begin
      mc = 1'b1;
      wait (out_rises == int'(param("edges", 12.0)) + 1);
      first = rises[1];
      foreach (rises[k]) if (k > 0) $display("edge %0d = %0.3f", k, rises[k] - first - (k - 1) * 128.0 * period);
    end
    $finish;
  end
endmodule
