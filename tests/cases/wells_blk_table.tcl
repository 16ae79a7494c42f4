set isolated_wells {
    mc    out  sup
    casc  nx   sup
    kb    nk   nb
}
