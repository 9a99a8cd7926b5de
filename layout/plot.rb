# Plot of the drawn core

view = RBA::LayoutView::new
view.load_layout($input, true)
view.max_hier
view.load_layer_props($layers)
view.zoom_fit
view.save_image($output, 900, 720)
puts "layout-png: wrote #{$output}"
