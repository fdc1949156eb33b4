# Layout picture to PNG

# klayout -zz -rd gds=F.gds -rd png=F.png -rd lyp=sg13g2.lyp -r png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
print('picture %s -> %s' % (gds, png))
