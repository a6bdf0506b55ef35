// Array controller modes

localparam logic [2:0] MODE_IDLE         = 3'd0;
localparam logic [2:0] MODE_WRITE        = 3'd1;
localparam logic [2:0] MODE_READ         = 3'd2;
localparam logic [2:0] MODE_READ_STRESS  = 3'd3;
localparam logic [2:0] MODE_WRITE_STRESS = 3'd4;
