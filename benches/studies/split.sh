# Area of the simple followers split between M1 and MC on the compare bench

bench=compare
at=""
variants=(drawn m1_wider mc_wider)
patches=(
    [drawn]=""
    [m1_wider]=benches/studies/split_m1_wider.patch
    [mc_wider]=benches/studies/split_mc_wider.patch
)
corners=(tt ss_3v0_hot ss_3v0_cold ss_3v6_hot ff_3v6_hot ff_3v6_cold)
figures=(err_simple_n_uv err_simple_p_uv err4n4_simple_n_uv err4n4_simple_p_uv err_simple_uv err4n4_simple_uv)
