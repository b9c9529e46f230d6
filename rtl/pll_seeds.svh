// Calibration seeds by S
// Range and band of the typical ring at vmid for each S, as in the calibration seed table.

function automatic logic [6:0] seed_code(input logic [2:0] divide_word);
  case (divide_word)
    3'd0: seed_code = {2'd1, 5'd17};
    3'd1: seed_code = {2'd1, 5'd21};
    3'd2: seed_code = {2'd1, 5'd24};
    3'd3: seed_code = {2'd1, 5'd27};
    3'd4: seed_code = {2'd1, 5'd30};
    default: seed_code = {2'd1, 5'd25};
  endcase
endfunction
