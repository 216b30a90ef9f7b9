# Halved n and k of the enhanced followers on the follower bench

bench=follower
at=cload=2p
variants=(nominal n_halved k_halved)
patches=(
    [nominal]=""
    [n_halved]=tests/faults/halve_n_followers.patch
    [k_halved]=tests/cases/halve_k_followers.patch
)
corners=(tt ss_3v0_hot ss_3v0_cold ss_3v6_hot ff_3v6_hot ff_3v6_cold)
figures=(err_n_uv err_p_uv err4n4_n_uv err4n4_p_uv iq_n_ua iq_p_ua)
