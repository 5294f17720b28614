import io
import sys

import cairosvg
from PIL import Image, ImageDraw, ImageFont

if len(sys.argv) != 4:
    sys.exit("usage: plot_schematic.py SVG PNG CAPTION")
svg, png, caption = sys.argv[1:]

drawing = cairosvg.svg2png(url=svg, output_width=2400, background_color="white")
picture = Image.open(io.BytesIO(drawing)).convert("RGB")

# caption band under the drawing
band = 44
sheet = Image.new("RGB", (picture.width, picture.height + band), "white")
sheet.paste(picture, (0, 0))
ImageDraw.Draw(sheet).text((24, picture.height + 8), caption, fill="black", font=ImageFont.load_default(size=24))

# a small palette keeps the file small
sheet.quantize(colors=32).save(png, optimize=True)
