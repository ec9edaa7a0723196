# written by kuntrim size spec/trim_osc.tcl; the schematics and layout scripts read it

rho           0.25
segments      {total 4 bottom 1}
base_units    64
pb_units      24
typical_code  44
stages        3

cells {
    cs_stage {
        MPS    {w 3 l 2 ng 1}
        MPI    {w 1 l 0.13 ng 1}
        MNI    {w 0.5 l 0.13 ng 1}
        MNS    {w 1 l 2 ng 1}
        MCP    {w 2 l 2.14 ng 1}
        MCN    {w 2 l 2.14 ng 1}
    }
    dac_unit {
        MU     {w 0.5 l 15 ng 1}
    }
    dac {
        MBASE[7:0] {w 4 l 15 ng 1}
        MC3    {w 4 l 15 ng 1}
        MS3    {w 0.5 l 0.5 ng 1}
        MC4[1:0] {w 4 l 15 ng 1}
        MS4    {w 0.5 l 0.5 ng 1}
        MC5[3:0] {w 4 l 15 ng 1}
        MS5    {w 0.5 l 0.5 ng 1}
        MC6[7:0] {w 4 l 15 ng 1}
        MS6    {w 0.5 l 0.5 ng 1}
        MCS    {w 4 l 15 ng 1}
        MS0    {w 0.5 l 0.5 ng 1}
        MD0    {w 0.5 l 0.5 ng 1}
        MIP0   {w 1 l 0.13 ng 1}
        MIN0   {w 0.5 l 0.13 ng 1}
        MS1    {w 0.5 l 0.5 ng 1}
        MD1    {w 0.5 l 0.5 ng 1}
        MIP1   {w 1 l 0.13 ng 1}
        MIN1   {w 0.5 l 0.13 ng 1}
        MS2    {w 0.5 l 0.5 ng 1}
        MD2    {w 0.5 l 0.5 ng 1}
        MIP2   {w 1 l 0.13 ng 1}
        MIN2   {w 0.5 l 0.13 ng 1}
        MDD    {w 0.5 l 4 ng 1}
        MCB    {w 4 l 15 ng 1}
        MBN    {w 1 l 4 ng 1}
        MBP    {w 0.5 l 15 ng 1}
        MBM    {w 1 l 4 ng 1}
        MDN    {w 4 l 2 ng 1}
        MCOPY  {w 1 l 2 ng 1}
        MDP    {w 3 l 2 ng 1}
    }
    bias_ref {
        MINVP  {w 1 l 0.13 ng 1}
        MINVN  {w 0.5 l 0.13 ng 1}
        MEN    {w 2 l 0.13 ng 1}
        RD1    {w 0.5 l 250}
        RD2    {w 0.5 l 250}
        RD3    {w 0.5 l 250}
        RD4    {w 0.5 l 250}
        MLIM1  {w 0.5 l 50 ng 1}
        MLIM2  {w 0.5 l 50 ng 1}
        MLIM3  {w 0.5 l 50 ng 1}
        MLIM4  {w 0.5 l 50 ng 1}
        MBIAS  {w 2 l 4 ng 1}
        MTAIL  {w 2 l 4 ng 1}
        MINF   {w 0.5 l 4 ng 1}
        MINR   {w 0.5 l 4 ng 1}
        MLD    {w 0.5 l 25 ng 1}
        MLO    {w 0.5 l 25 ng 1}
        MGAIN  {w 0.5 l 12.5 ng 1}
        MLOAD  {w 2 l 4 ng 1}
        MF     {w 4 l 1 ng 1}
        MCLB   {w 0.5 l 0.5 ng 1}
        MCLO   {w 0.5 l 0.5 ng 1}
        MCLP   {w 0.5 l 0.5 ng 1}
        CC     {w 20 l 20}
        RZ     {w 0.5 l 180}
        RREF   {w 0.5 l 577}
        MPB[2:0] {w 4 l 15 ng 1}
    }
    edge_restore {
        MPL    {w 0.5 l 4 ng 1}
        MPI    {w 0.5 l 0.13 ng 1}
        MNI    {w 0.5 l 0.13 ng 1}
        MNL    {w 0.5 l 10 ng 1}
        MSP1   {w 1 l 0.13 ng 1}
        MSP2   {w 1 l 0.13 ng 1}
        MSN2   {w 0.5 l 0.13 ng 1}
        MSN1   {w 0.5 l 0.13 ng 1}
        MSPF   {w 0.5 l 0.13 ng 1}
        MSNF   {w 0.5 l 0.13 ng 1}
    }
    tff {
        MCKBP  {w 1 l 0.13 ng 1}
        MCKDP  {w 1 l 0.13 ng 1}
        MENBP  {w 1 l 0.13 ng 1}
        MT1P   {w 1 l 0.13 ng 1}
        MNRPA  {w 1 l 0.13 ng 1}
        MNRPB  {w 1 l 0.13 ng 1}
        MM3P   {w 1 l 0.13 ng 1}
        MT2P   {w 1 l 0.13 ng 1}
        MT3P   {w 1 l 0.13 ng 1}
        MNDPA  {w 1 l 0.13 ng 1}
        MNDPB  {w 1 l 0.13 ng 1}
        MS3P   {w 1 l 0.13 ng 1}
        MT4P   {w 1 l 0.13 ng 1}
        MCKBN  {w 0.5 l 0.13 ng 1}
        MCKDN  {w 0.5 l 0.13 ng 1}
        MENBN  {w 0.5 l 0.13 ng 1}
        MT1N   {w 0.5 l 0.13 ng 1}
        MNRNA  {w 0.5 l 0.13 ng 1}
        MNRNB  {w 0.5 l 0.13 ng 1}
        MM3N   {w 0.5 l 0.13 ng 1}
        MT2N   {w 0.5 l 0.13 ng 1}
        MT3N   {w 0.5 l 0.13 ng 1}
        MNDNA  {w 0.5 l 0.13 ng 1}
        MNDNB  {w 0.5 l 0.13 ng 1}
        MS3N   {w 0.5 l 0.13 ng 1}
        MT4N   {w 0.5 l 0.13 ng 1}
        MCLKP  {w 2 l 0.13 ng 1}
        MCLBP  {w 2 l 0.13 ng 1}
        MCLKN  {w 1 l 0.13 ng 1}
        MCLBN  {w 1 l 0.13 ng 1}
    }
    trim_osc {
        MCLAMP {w 0.5 l 0.5 ng 1}
    }
}
