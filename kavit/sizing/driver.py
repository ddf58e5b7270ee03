"""Gate driver of one switch pair, sized for the weight-8 pair."""

# W and L in um of each device of the driver
SIZES = {
    "drv_l": 0.15,
    "drv_inv_n_w": 0.42,
    "drv_inv_p_w": 0.84,
    "drv_nand_n_w": 1.0,
    "drv_nand_p_w": 1.0,
}
