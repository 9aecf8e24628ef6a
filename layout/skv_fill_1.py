from skarv.draw import Cell

cell = Cell("skv_fill_1", sites=1)
cell.frame()
cell.write()
