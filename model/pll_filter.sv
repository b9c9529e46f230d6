// Loop filter
`timescale 1ps/1fs

module pll_filter
  import pll_model_params::*;
(
    input  real  current,
    input  logic closed,
    input  real  level,
    input  real  tau,
    input  logic sample,
    output real  cpout,
    output real  vctrl
);
  // modal state z = W x, node voltages x = (cpout, c2, vctrl)
  real mode[0:2];
  real node[0:2];
  real held_current;
  logic held_closed;
  real last;
  real step_s;
  real decay;
  real charge;

  task automatic to_nodes;
    for (int i = 0; i < 3; i++) begin
      node[i] = 0.0;
      for (int k = 0; k < 3; k++) node[i] = node[i] + filter_mode(i, k) * mode[k];
    end
  endtask

  task automatic to_modes;
    for (int k = 0; k < 3; k++) begin
      mode[k] = 0.0;
      for (int i = 0; i < 3; i++) mode[k] = mode[k] + filter_inverse(k, i) * node[i];
    end
  endtask

  // Advance exactly over the interval since the last event, with the current and preset
  // state that held over it.
  task automatic advance;
    step_s = ($realtime - last) * 1.0e-12;
    if (step_s > 0.0) begin
      if (held_closed) begin
        // C1 and C2 relax to the preset level, and C3 is taken along with them, because
        // R3 C3 is a hundredth of the preset's time constant.
        to_nodes();
        decay = $exp(-step_s / tau);
        for (int i = 0; i < 3; i++) node[i] = level + (node[i] - level) * decay;
        to_modes();
      end else begin
        // z(t + h) = exp(lambda h) z(t) + (exp(lambda h) - 1)/lambda (W b) i
        for (int k = 0; k < 3; k++) begin
          decay = $exp(filter_eigen(k) * step_s);
          charge = filter_eigen(k) == 0.0 ? step_s : (decay - 1.0) / filter_eigen(k);
          mode[k] = decay * mode[k] + charge * filter_input(k) * held_current;
        end
      end
    end
    last = $realtime;
    held_current = current;
    held_closed = closed;
    to_nodes();
    cpout = node[0];
    vctrl = node[2];
  endtask

  real start_v;

  // start discharged, or at a given level
  initial begin
    if (!$value$plusargs("filter_start_v=%f", start_v)) start_v = 0.0;
    for (int i = 0; i < 3; i++) node[i] = start_v;
    to_modes();
    last = 0.0;
    held_current = 0.0;
    held_closed = 1'b0;
    cpout = start_v;
    vctrl = start_v;
  end

  always @(current or closed or sample) advance();
endmodule
