# One IHP PCell to GDS

# klayout -zz -rd pcell=nmos -rd params=w=2u,l=1u,ng=1 -rd output=F.gds -r pcell.py
import pya

layout = pya.Layout()
layout.technology_name = 'sg13g2'
values = dict(item.split('=') for item in params.split(','))
cell = layout.create_cell(pcell, 'SG13_dev', values)
if cell is None:
    raise RuntimeError('no PCell %s %s' % (pcell, params))
static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
static.name = pcell
static.write(output)
print('pcell %s %s -> %s' % (pcell, params, output))
