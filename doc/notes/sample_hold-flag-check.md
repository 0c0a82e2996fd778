# Flag check in the column_blocks bench

The first flag_ok expression compared the sampled flags with `<` and `>`. Inside a `.control` block ngspice reads those characters as output redirection, so the expression wrote a file and the vector was never made. The bench uses `lt`, `gt` and `and` instead.
