// Pump trim code of each band, two bits a band.
localparam logic [31:0] TRIM_DEFAULT = 32'h55000000;  // band b uses bits [2b+1:2b]
