// States of the sequencer, as the STATUS register encodes them, and their names.
localparam logic [3:0] Reset   = 4'd0;
localparam logic [3:0] Bias    = 4'd1;
localparam logic [3:0] Start   = 4'd2;
localparam logic [3:0] Search  = 4'd3;
localparam logic [3:0] Acquire = 4'd4;
localparam logic [3:0] Middle  = 4'd5;
localparam logic [3:0] Locked  = 4'd6;
localparam logic [3:0] Standby = 4'd7;
localparam logic [3:0] Wake    = 4'd8;
localparam logic [3:0] Error   = 4'd9;
localparam logic [3:0] Return  = 4'd10;

logic [3:0] state;
assign state = dut.state_code;

function automatic string state_name(input logic [3:0] code);
    case (code)
        Reset:   return "RESET";
        Bias:    return "BIAS";
        Start:   return "START";
        Search:  return "SEARCH";
        Acquire: return "ACQUIRE";
        Middle:  return "MIDDLE";
        Locked:  return "LOCKED";
        Standby: return "STANDBY";
        Wake:    return "WAKE";
        Error:   return "ERROR";
        Return:  return "RETURN";
        default: return $sformatf("state%0d", code);
    endcase
endfunction
