SITES = 2


def draw(cell):
    cell.frame(has_nmos=False)
