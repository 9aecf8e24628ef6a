from skarv.draw import Cell

cell = Cell("skv_fill_2", sites=2)
cell.frame()
cell.write()
