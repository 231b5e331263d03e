use crate::error::Result;

/// Delays of one arc at its smallest load, each input edge from DC (as the tables hold them) and
/// right after the opposite edge. Information for the reader, never written into a table.
#[derive(Debug, Clone, PartialEq)]
pub struct History {
    pub load: f64,
    pub points: Vec<HistoryPoint>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HistoryPoint {
    pub transition: f64,
    pub from_dc: [f64; 2],   // cell_rise, cell_fall
    pub switched: [f64; 2], // the same edges after the opposite one
}

/// The point and edge whose switched delay lies furthest from its DC delay, relative to it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub transition: f64,
    pub edge: &'static str,
    pub from_dc: f64,
    pub switched: f64,
}

impl Spread {
    pub fn relative(&self) -> f64 {
        (self.switched - self.from_dc) / self.from_dc.abs()
    }
}

const EDGES: [&str; 2] = ["rise", "fall"];

impl History {
    pub fn widest(&self) -> Result<Spread> {
        let mut widest: Option<Spread> = None;
        for point in &self.points {
            for (index, edge) in EDGES.iter().enumerate() {
                let spread = Spread { transition: point.transition, edge, from_dc: point.from_dc[index], switched: point.switched[index] };
                let relative = spread.relative();
                if !relative.is_finite() {
                    crate::fail!("history at {:e} s, {edge}: {:e} s from DC and {:e} s switched give no spread", point.transition, spread.from_dc, spread.switched);
                }
                if widest.is_none_or(|known| relative.abs() > known.relative().abs()) {
                    widest = Some(spread);
                }
            }
        }
        widest.ok_or_else(|| crate::error::Error("history: no points".to_string()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(transition: f64, from_dc: [f64; 2], switched: [f64; 2]) -> HistoryPoint {
        HistoryPoint { transition, from_dc, switched }
    }

    #[test]
    fn the_widest_spread_is_found_in_either_order_and_keeps_its_sign() {
        let small = point(10e-12, [74.4e-12, 50e-12], [73.0e-12, 50.5e-12]);
        let wide = point(100e-12, [100e-12, 80e-12], [100e-12, 72e-12]);
        for points in [vec![small, wide], vec![wide, small]] {
            let spread = History { load: 0.5e-15, points }.widest().unwrap();
            assert_eq!((spread.transition, spread.edge), (100e-12, "fall"));
            assert!((spread.relative() + 0.1).abs() < 1e-12, "{}", spread.relative());
        }
        let slower = point(10e-12, [50e-12, 50e-12], [56e-12, 50e-12]);
        let spread = History { load: 0.5e-15, points: vec![wide, slower] }.widest().unwrap();
        assert_eq!((spread.edge, spread.transition), ("rise", 10e-12));
        assert!(spread.relative() > 0.0);
    }

    #[test]
    fn no_points_or_a_nan_fails() {
        assert!(History { load: 0.5e-15, points: Vec::new() }.widest().is_err());
        let broken = point(10e-12, [f64::NAN, 50e-12], [50e-12, 50e-12]);
        assert!(History { load: 0.5e-15, points: vec![broken] }.widest().is_err());
        let zero = point(10e-12, [0.0, 50e-12], [1e-12, 50e-12]);
        assert!(History { load: 0.5e-15, points: vec![zero] }.widest().is_err());
    }
}
