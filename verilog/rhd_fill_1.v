// One-site filler of the rhd library, with no logic.
module rhd_fill_1 ();
endmodule
