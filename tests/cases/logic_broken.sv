// Model file that does not compile
module ovastep_core_model (input logic bias_en
endmodule
