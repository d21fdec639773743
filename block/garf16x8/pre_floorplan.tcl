# before the floorplan: read drivers kept

# Dead-logic removal follows only the first driver of a net, so it would drop all but one tri-state driver on
# each read line, and the bitcells behind them. The mark comes off after the floorplan, because the grid step
# leaves the supply pins of a dont_touch instance unconnected.
set_dont_touch [get_cells {word*_driver* column*_group}]
