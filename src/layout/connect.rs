use crate::layout::gds::{Layer, Library, Rect};
use crate::layout::rules::Layers;
use anyhow::{anyhow, Result};

/// The nets that Metal1, Via1 and Metal2 form in a drawn library, for the generators' own
/// checks. Shapes on one metal join where they touch, and a via joins the two metals it overlaps.
pub struct Nets {
    shapes: Vec<(Layer, Rect)>,
    parent: Vec<usize>,
    net: Vec<usize>,
    labels: Vec<(String, i32, i32)>,
    metal2: Layer,
}

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn overlap(a: &Rect, b: &Rect) -> bool {
    a.intersection(b).is_some()
}

impl Nets {
    pub fn of(library: &Library, layers: &Layers) -> Result<Nets> {
        let shapes: Vec<(Layer, Rect)> = library
            .flat_boxes()?
            .into_iter()
            .filter(|(l, _)| [layers.metal1, layers.via1, layers.metal2].contains(l))
            .collect();
        let mut nets = Nets {
            parent: (0..shapes.len()).collect(),
            net: Vec::new(),
            labels: library
                .top
                .labels
                .iter()
                .filter(|l| l.layer == layers.metal2_text)
                .map(|l| (l.text.clone(), l.x, l.y))
                .collect(),
            shapes,
            metal2: layers.metal2,
        };
        for a in 0..nets.shapes.len() {
            for b in a + 1..nets.shapes.len() {
                let ((la, ra), (lb, rb)) = (nets.shapes[a], nets.shapes[b]);
                let joined = if la == lb {
                    la != layers.via1 && touch(&ra, &rb)
                } else {
                    (la == layers.via1 || lb == layers.via1) && overlap(&ra, &rb)
                };
                if joined {
                    nets.join(a, b);
                }
            }
        }
        nets.net = (0..nets.shapes.len()).map(|k| nets.root(k)).collect();
        Ok(nets)
    }

    fn root(&mut self, mut k: usize) -> usize {
        while self.parent[k] != k {
            self.parent[k] = self.parent[self.parent[k]];
            k = self.parent[k];
        }
        k
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        self.parent[a] = b;
    }

    /// The net of the drawn shape `rect` on `layer`.
    pub fn net_of(&self, layer: Layer, rect: &Rect) -> Result<usize> {
        let k = self
            .shapes
            .iter()
            .position(|(l, r)| *l == layer && r == rect)
            .ok_or_else(|| anyhow!("no shape {rect:?} on {layer:?}"))?;
        Ok(self.net[k])
    }

    /// The net of the Metal2 shape under the label `name`.
    pub fn labelled(&self, name: &str) -> Result<usize> {
        let (_, x, y) = self
            .labels
            .iter()
            .find(|(text, _, _)| text == name)
            .ok_or_else(|| anyhow!("no label {name} on Metal2"))?;
        let shape = self
            .shapes
            .iter()
            .find(|(l, r)| *l == self.metal2 && r.contains(*x, *y))
            .ok_or_else(|| anyhow!("the label {name} lies on no Metal2"))?;
        self.net_of(shape.0, &shape.1)
    }
}
