// Row-end tap of the rhd library, with no logic.
module rhd_tap ();
endmodule
