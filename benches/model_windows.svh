// ==============================================================================
// model_windows.svh         Read-inverter offsets that set a passing window
// ==============================================================================

// Included in a testbench whose etaram_model instance is named `model`.
//
// A generator's codes pass where every one of its eight buffers reads both
// replica patterns. The trip point falls as the code rises (more stacks,
// lower VGND), so an offset above the high bitline on the group's first
// column fails the low codes, and one below the low bitline on its second
// column fails the high codes. Each offset sits halfway between the trip
// points of the two codes on either side of the window's edge, taken from
// the model's own VGND and trip equations at the corner.

function automatic real window_trip(input int code);
  real vgnd;
  vgnd = model.vgnd_level(code, model.vdd_corner, model.LEAKERS, model.GROUP / 2, model.GROUP / 2);
  return model.trip_point(vgnd);
endfunction

// lo > hi leaves no passing code
task automatic set_window(input int group, input int lo, input int hi);
  real high, low, raise, lower;
  int  first;
  first = group * model.GROUP;
  model.window_s = model.strobe_window();
  high = model.bitline_at(0, model.window_s);
  low = model.bitline_at(1, model.window_s);
  if (lo > hi) begin
    raise = model.vdd_corner;
    lower = 0.0;
  end else begin
    raise = lo == 0 ? 0.0 : high - 0.5 * (window_trip(lo - 1) + window_trip(lo));
    lower = hi == model.CODES - 1 ? 0.0 : low - 0.5 * (window_trip(hi) + window_trip(hi + 1));
  end
  for (int column = first; column < first + model.GROUP; column++) model.trip_offset[column] = 0.0;
  model.trip_offset[first] = raise;
  model.trip_offset[first + 1] = lower;
endtask

function automatic logic [7:0] window_mask(input int lo, input int hi);
  logic [7:0] mask;
  mask = '0;
  for (int code = lo; code <= hi; code++) mask[code] = 1'b1;
  return mask;
endfunction
