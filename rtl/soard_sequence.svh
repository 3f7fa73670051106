// Unary cell order with SEQ high; written by python -m soard.sequence from the layout's placement, do not edit

function automatic logic [4:0] sequence_cell(input logic [4:0] step);
    case (step)
        5'd0: return 5'd12;
        5'd1: return 5'd6;
        5'd2: return 5'd29;
        5'd3: return 5'd9;
        5'd4: return 5'd27;
        5'd5: return 5'd14;
        5'd6: return 5'd3;
        5'd7: return 5'd13;
        5'd8: return 5'd8;
        5'd9: return 5'd20;
        5'd10: return 5'd30;
        5'd11: return 5'd17;
        5'd12: return 5'd2;
        5'd13: return 5'd25;
        5'd14: return 5'd24;
        5'd15: return 5'd7;
        5'd16: return 5'd21;
        5'd17: return 5'd4;
        5'd18: return 5'd16;
        5'd19: return 5'd1;
        5'd20: return 5'd18;
        5'd21: return 5'd28;
        5'd22: return 5'd19;
        5'd23: return 5'd26;
        5'd24: return 5'd5;
        5'd25: return 5'd23;
        5'd26: return 5'd15;
        5'd27: return 5'd0;
        5'd28: return 5'd10;
        5'd29: return 5'd22;
        5'd30: return 5'd11;
        default: return 5'd0;
    endcase
endfunction
