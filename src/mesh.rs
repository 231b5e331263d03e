use crate::error::{Error, Result};
use crate::section::{Bottom, CrossSection, SAME_POINT};

pub const GROWTH_LIMIT: f64 = 1.25; // largest ratio of neighbouring cells
pub const EDGE_FRACTION: f64 = 1.0 / 8.0; // level-0 edge cell per smallest feature
// A sky130A met1 solve at w = s = 0.14 um and level 3 peaked at 84 MB for 361,305 nodes, so this
// cap keeps a solve under 1 GB.
pub const MAX_NODES: usize = 4_000_000;

// size field and grading
const SLOPE: f64 = 0.2; // um per um, so cells grow at most e^0.2 = 1.22 per step
const EDGE_MARGIN: f64 = 1.12; // edge cell is up to (e^0.2 - 1) / 0.2 = 1.107 times the field
const INTERVAL_DIVISIONS: f64 = 2.0;
const STEPS_PER_CELL: f64 = 50.0;
pub const MAX_STEPS: f64 = 1e7;
const MAX_PASSES: usize = 10_000;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Owner {
    Free,
    Ground,
    Net(usize),
}

/// Node (i, k) at (x[i], z[k]) has index k * nx + i, and the cell above and right of it k * (nx - 1) + i.
#[derive(Debug, Clone, PartialEq)]
pub struct Mesh {
    pub x: Vec<f64>,
    pub z: Vec<f64>,
    pub level: u32,
    pub edge_cell: f64, // largest cell beside an edge, um
    pub cell_eps: Vec<f64>,
    pub owner: Vec<Owner>,
    pub nets: Vec<String>,
}

impl Mesh {
    pub fn nx(&self) -> usize {
        self.x.len()
    }

    pub fn nz(&self) -> usize {
        self.z.len()
    }

    pub fn nodes(&self) -> usize {
        self.x.len() * self.z.len()
    }
}

// lines every mesh holds
struct Required {
    x_lines: Vec<f64>,
    x_edges: Vec<f64>,
    z_lines: Vec<f64>,
    z_edges: Vec<f64>,
    edge_cell: f64,
}

fn required(section: &CrossSection) -> Result<Required> {
    section.validate()?;
    let conductors: Vec<_> = section.nets.iter().flat_map(|net| net.rects.iter()).chain(section.grounded.iter()).collect();
    let edge_cell = section.smallest_feature() * EDGE_FRACTION;

    // Checked here because f64::min in the size field would drop a NaN.
    if !(edge_cell.is_finite() && edge_cell > 0.0) {
        crate::fail!("mesh: the smallest feature gives an edge cell of {edge_cell} um");
    }

    let mut x_lines = vec![section.x_min, section.x_max];
    let mut x_edges = Vec::new();
    let mut z_lines = vec![section.z_min, section.z_max];
    let mut z_edges = Vec::new();
    for rect in &conductors {
        x_edges.extend([rect.x0, rect.x1]);
        z_edges.extend([rect.z0, rect.z1]);
    }
    x_lines.extend(&x_edges);
    z_lines.extend(&z_edges);
    for band in &section.bands {
        z_lines.extend([band.z0, band.z1]);
    }
    Ok(Required { x_lines, x_edges, z_lines, z_edges, edge_cell })
}

// most samples of any interval
pub fn samples(section: &CrossSection) -> Result<f64> {
    let required = required(section)?;
    let x = axis_samples(&required.x_lines, &required.x_edges, required.edge_cell)?;
    let z = axis_samples(&required.z_lines, &required.z_edges, required.edge_cell)?;
    Ok(x.max(z))
}

pub fn build(section: &CrossSection, level: u32) -> Result<Mesh> {
    let Required { x_lines, x_edges, z_lines, z_edges, edge_cell: edge_cell_0 } = required(section)?;
    let mut x = axis(&x_lines, &x_edges, edge_cell_0).map_err(|error| Error(format!("mesh, x axis: {error}")))?;
    let mut z = axis(&z_lines, &z_edges, edge_cell_0).map_err(|error| Error(format!("mesh, z axis: {error}")))?;
    check_size(x.len(), z.len(), level)?;
    for _ in 0..level {
        x = halve(&x);
        z = halve(&z);
    }
    let edge_cell = edge_cell_0 / f64::powi(2.0, level as i32);
    check_axis(&x, &x_edges, edge_cell).map_err(|error| Error(format!("mesh, x axis: {error}")))?;
    check_axis(&z, &z_edges, edge_cell).map_err(|error| Error(format!("mesh, z axis: {error}")))?;

    // permittivity per cell
    let mut cell_eps = Vec::with_capacity((x.len() - 1) * (z.len() - 1));
    for k in 0..z.len() - 1 {
        let centre = 0.5 * (z[k] + z[k + 1]);
        let Some(band) = section.bands.iter().find(|band| centre >= band.z0 && centre <= band.z1) else {
            crate::fail!("mesh: no band holds z = {centre} um");
        };
        cell_eps.extend(std::iter::repeat_n(band.eps_r, x.len() - 1));
    }

    // conductor nodes
    let mut owner = Vec::with_capacity(x.len() * z.len());
    for (k, &zk) in z.iter().enumerate() {
        for &xi in &x {
            let net = section.nets.iter().position(|net| net.rects.iter().any(|rect| rect.holds(xi, zk)));
            let grounded = (k == 0 && section.bottom == Bottom::Ground) || section.grounded.iter().any(|rect| rect.holds(xi, zk));
            owner.push(match (net, grounded) {
                (Some(index), false) => Owner::Net(index),
                (None, true) => Owner::Ground,
                (None, false) => Owner::Free,
                (Some(index), true) => crate::fail!("mesh: net {} meets ground at ({xi}, {zk}) um", section.nets[index].name),
            });
        }
    }

    let nets = section.nets.iter().map(|net| net.name.clone()).collect();
    Ok(Mesh { x, z, level, edge_cell, cell_eps, owner, nets })
}

// in f64 against overflow
fn nodes_at(nx: usize, nz: usize, level: u32) -> f64 {
    let scale = 2f64.powi(level.min(1000) as i32);
    ((nx - 1) as f64 * scale + 1.0) * ((nz - 1) as f64 * scale + 1.0)
}

fn check_size(nx: usize, nz: usize, level: u32) -> Result<()> {
    let nodes = nodes_at(nx, nz, level);
    if nodes <= MAX_NODES as f64 {
        return Ok(());
    }
    let finest = (0..level.min(64)).rev().find(|&coarser| nodes_at(nx, nz, coarser) <= MAX_NODES as f64);
    let advice = match finest {
        Some(finest) => format!("the finest level for this section is {finest}, {} nodes", nodes_at(nx, nz, finest)),
        None => "even level 0 is over it".to_string(),
    };
    crate::fail!("mesh level {level} would have {nodes:.3e} nodes, over the limit of {MAX_NODES}; {advice}")
}

fn points(required: &[f64]) -> Result<Vec<f64>> {
    let mut points: Vec<f64> = required.to_vec();
    points.sort_by(f64::total_cmp);
    points.dedup_by(|later, earlier| *later - *earlier <= SAME_POINT);
    if points.len() < 2 {
        crate::fail!("fewer than two grid lines");
    }
    Ok(points)
}

// cones from edges and ends
fn sources(points: &[f64], edges: &[f64], edge_cell: f64) -> Vec<(f64, f64)> {
    let mut sources: Vec<(f64, f64)> = edges.iter().map(|&at| (at, edge_cell / EDGE_MARGIN)).collect();
    for pair in points.windows(2) {
        let size = (pair[1] - pair[0]) / INTERVAL_DIVISIONS;
        sources.extend([(pair[0], size), (pair[1], size)]);
    }
    sources
}

// smallest size over a..b
fn smallest_size(sources: &[(f64, f64)], a: f64, b: f64) -> f64 {
    let nearest = |centre: f64| {
        if centre < a {
            a - centre
        } else if centre > b {
            centre - b
        } else {
            0.0
        }
    };
    sources.iter().map(|&(centre, size)| size + SLOPE * nearest(centre)).fold(f64::INFINITY, f64::min)
}

fn steps(a: f64, b: f64, smallest: f64) -> f64 {
    ((b - a) / smallest * STEPS_PER_CELL).ceil().max(1.0)
}

fn axis_samples(required: &[f64], edges: &[f64], edge_cell: f64) -> Result<f64> {
    let points = points(required)?;
    let sources = sources(&points, edges, edge_cell);
    Ok(points.windows(2).map(|pair| steps(pair[0], pair[1], smallest_size(&sources, pair[0], pair[1]))).fold(0.0, f64::max))
}

// graded grid lines
fn axis(required: &[f64], edges: &[f64], edge_cell: f64) -> Result<Vec<f64>> {
    let points = points(required)?;
    let sources = sources(&points, edges, edge_cell);
    let size_at = |at: f64| sources.iter().map(|&(centre, size)| size + SLOPE * (at - centre).abs()).fold(f64::INFINITY, f64::min);

    let mut intervals = Vec::with_capacity(points.len() - 1);
    for pair in points.windows(2) {
        let smallest = smallest_size(&sources, pair[0], pair[1]);
        intervals.push(Interval::sample(pair[0], pair[1], &size_at, smallest)?);
    }

    // one more cell where neighbours jump
    for _ in 0..MAX_PASSES {
        let mut lines = vec![points[0]];
        let mut owner = Vec::new();
        for (index, interval) in intervals.iter().enumerate() {
            interval.place(&mut lines);
            owner.resize(lines.len() - 1, index);
        }
        let mut refine = vec![false; intervals.len()];
        for (cell, pair) in lines.windows(3).enumerate() {
            let (left, right) = (pair[1] - pair[0], pair[2] - pair[1]);
            if left.max(right) > GROWTH_LIMIT * left.min(right) {
                refine[if left > right { owner[cell] } else { owner[cell + 1] }] = true;
            }
        }
        if !refine.contains(&true) {
            return Ok(lines);
        }
        for (interval, more) in intervals.iter_mut().zip(refine) {
            if more {
                interval.cells += 1;
            }
        }
    }
    crate::fail!("grading did not settle in {MAX_PASSES} passes")
}

// field count along one interval
struct Interval {
    positions: Vec<f64>,
    counts: Vec<f64>,
    cells: usize,
}

impl Interval {
    // even steps keep mirror symmetry
    fn sample(a: f64, b: f64, size_at: &dyn Fn(f64) -> f64, smallest: f64) -> Result<Interval> {
        let steps = steps(a, b, smallest);
        if steps > MAX_STEPS {
            crate::fail!("interval {a}..{b} um needs {steps} samples of its size field");
        }
        let steps = steps as usize;
        let positions: Vec<f64> = (0..=steps).map(|j| if j == steps { b } else { a + (b - a) * j as f64 / steps as f64 }).collect();
        let inverse: Vec<f64> = positions.iter().map(|&at| 1.0 / size_at(at)).collect();
        let mut counts = Vec::with_capacity(steps + 1);
        let mut count = 0.0;
        counts.push(count);
        for j in 0..steps {
            count += 0.5 * (positions[j + 1] - positions[j]) * (inverse[j] + inverse[j + 1]);
            counts.push(count);
        }
        let cells = ((count - 1e-9).ceil() as usize).max(1);
        Ok(Interval { positions, counts, cells })
    }

    // equal-count nodes of (a, b]
    fn place(&self, lines: &mut Vec<f64>) {
        let total = *self.counts.last().unwrap_or(&0.0);
        let mut segment = 0;
        for node in 1..self.cells {
            let target = total * node as f64 / self.cells as f64;
            while self.counts[segment + 1] < target {
                segment += 1;
            }
            let fraction = (target - self.counts[segment]) / (self.counts[segment + 1] - self.counts[segment]);
            lines.push(self.positions[segment] + fraction * (self.positions[segment + 1] - self.positions[segment]));
        }
        lines.extend(self.positions.last());
    }
}

fn halve(lines: &[f64]) -> Vec<f64> {
    let mut halved = Vec::with_capacity(2 * lines.len() - 1);
    for pair in lines.windows(2) {
        halved.extend([pair[0], 0.5 * (pair[0] + pair[1])]);
    }
    halved.extend(lines.last());
    halved
}

fn check_axis(lines: &[f64], edges: &[f64], edge_cell: f64) -> Result<()> {
    let cells: Vec<f64> = lines.windows(2).map(|pair| pair[1] - pair[0]).collect();
    if let Some(bad) = cells.iter().position(|&cell| cell <= 0.0) {
        crate::fail!("cell at {} um has size {}", lines[bad], cells[bad]);
    }
    for (index, pair) in cells.windows(2).enumerate() {
        let ratio = pair[0].max(pair[1]) / pair[0].min(pair[1]);
        if ratio > GROWTH_LIMIT {
            crate::fail!("cells {} and {} um beside {} um grow by {ratio:.3}, limit {GROWTH_LIMIT}", pair[0], pair[1], lines[index + 1]);
        }
    }
    for &edge in edges {
        let Some(node) = lines.iter().position(|&line| (line - edge).abs() <= SAME_POINT) else {
            crate::fail!("edge at {edge} um is not a grid line");
        };
        let beside = [node.checked_sub(1).map(|left| cells[left]), cells.get(node).copied()];
        if let Some(cell) = beside.into_iter().flatten().find(|&cell| cell > edge_cell * (1.0 + 1e-9)) {
            crate::fail!("cell of {cell} um beside the edge at {edge} um, limit {edge_cell} um");
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::section::{Band, Net, Rect};

    fn lines_over_ground(widths: &[f64], spaces: &[f64], thickness: f64, bands: &[(f64, f64)]) -> CrossSection {
        let mut x = 0.0;
        let mut nets = Vec::new();
        for (index, width) in widths.iter().enumerate() {
            nets.push(Net { name: format!("n{index}"), rects: vec![Rect { x0: x, x1: x + width, z0: 1.0, z1: 1.0 + thickness }] });
            x += width + spaces.get(index).copied().unwrap_or(0.0);
        }
        let mut z = 0.0;
        let bands = bands
            .iter()
            .map(|&(top, eps_r)| {
                let band = Band { z0: z, z1: top, eps_r };
                z = top;
                band
            })
            .collect();
        CrossSection { x_min: -3.0, x_max: x + 3.0, z_min: 0.0, z_max: z, bottom: Bottom::Ground, bands, nets, grounded: Vec::new() }
    }

    fn varied_sections() -> Vec<CrossSection> {
        let mut sections = vec![
            lines_over_ground(&[0.14; 4], &[0.14; 3], 0.36, &[(0.9, 4.0), (1.0, 4.4), (1.36, 4.1), (1.6, 4.1), (6.0, 3.9)]),
            lines_over_ground(&[0.5, 0.1, 2.0], &[0.05, 1.7], 0.2, &[(0.99, 3.9), (1.0, 7.0), (1.201, 4.2), (1.3, 4.2), (9.0, 3.0)]),
            lines_over_ground(&[3.0], &[], 1.2, &[(0.4, 2.0), (8.0, 5.0)]),
        ];
        let mut neumann = lines_over_ground(&[0.3, 0.3], &[0.9], 0.5, &[(0.7, 3.9), (2.0, 3.9)]);
        neumann.bottom = Bottom::Neumann;
        neumann.grounded.push(Rect { x0: -3.0, x1: -2.5, z0: 0.2, z1: 1.8 });
        sections.push(neumann);
        sections
    }

    // limits, apart from check_axis
    fn assert_graded(lines: &[f64], required: &[f64], edges: &[f64], edge_cell: f64) {
        for pair in lines.windows(2) {
            assert!(pair[1] > pair[0]);
        }
        for triple in lines.windows(3) {
            let (left, right) = (triple[1] - triple[0], triple[2] - triple[1]);
            assert!(left.max(right) / left.min(right) <= GROWTH_LIMIT + 1e-12, "cells {left} {right} at {}", triple[1]);
        }
        for point in required {
            assert!(lines.iter().any(|line| (line - point).abs() <= SAME_POINT), "{point} is no grid line");
        }
        for edge in edges {
            let node = lines.iter().position(|line| (line - edge).abs() <= SAME_POINT).unwrap();
            for cell in
                [node.checked_sub(1).map(|left| lines[left + 1] - lines[left]), lines.get(node + 1).map(|right| right - lines[node])]
                    .into_iter()
                    .flatten()
            {
                assert!(cell <= edge_cell * (1.0 + 1e-9), "cell {cell} beside edge {edge}, limit {edge_cell}");
            }
        }
    }

    #[test]
    fn grading_holds_on_varied_sections() {
        for section in varied_sections() {
            let rects: Vec<&Rect> = section.nets.iter().flat_map(|net| net.rects.iter()).chain(section.grounded.iter()).collect();
            let x_edges: Vec<f64> = rects.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
            let z_edges: Vec<f64> = rects.iter().flat_map(|rect| [rect.z0, rect.z1]).collect();
            let interfaces: Vec<f64> = section.bands.iter().flat_map(|band| [band.z0, band.z1]).collect();
            for level in 0..2 {
                let mesh = build(&section, level).unwrap();
                let edge_cell = section.smallest_feature() / 8.0 / f64::powi(2.0, level as i32);
                assert!((mesh.edge_cell - edge_cell).abs() < 1e-12);
                assert_graded(&mesh.x, &[x_edges.clone(), vec![section.x_min, section.x_max]].concat(), &x_edges, edge_cell);
                assert_graded(&mesh.z, &[z_edges.clone(), interfaces.clone()].concat(), &z_edges, edge_cell);
            }
        }
    }

    #[test]
    fn each_level_halves_every_cell() {
        let section = &varied_sections()[1];
        let coarse = build(section, 0).unwrap();
        let fine = build(section, 2).unwrap();
        assert_eq!(fine.nx(), 4 * (coarse.nx() - 1) + 1);
        assert_eq!(fine.nz(), 4 * (coarse.nz() - 1) + 1);
        for (index, &line) in coarse.x.iter().enumerate() {
            assert_eq!(fine.x[4 * index], line);
        }
    }

    #[test]
    fn a_mirrored_section_gets_a_mirrored_grid() {
        let mut section = varied_sections().remove(0);
        let shift = 0.5 * (section.x_min + section.x_max);
        for net in &mut section.nets {
            for rect in &mut net.rects {
                (rect.x0, rect.x1) = (rect.x0 - shift, rect.x1 - shift);
            }
        }
        (section.x_min, section.x_max) = (section.x_min - shift, section.x_max - shift);
        let mesh = build(&section, 0).unwrap();
        let count = mesh.nx();
        for index in 0..count {
            assert!((mesh.x[index] + mesh.x[count - 1 - index]).abs() < 1e-12, "{} against {}", mesh.x[index], mesh.x[count - 1 - index]);
        }
    }

    #[test]
    fn owners_and_permittivity_follow_the_section() {
        let section = &varied_sections()[1];
        let mesh = build(section, 0).unwrap();
        let nx = mesh.nx();
        assert!(mesh.owner[..nx].iter().all(|&owner| owner == Owner::Ground));
        for (p, owner) in mesh.owner.iter().enumerate() {
            let (x, z) = (mesh.x[p % nx], mesh.z[p / nx]);
            let inside = section
                .nets
                .iter()
                .position(|net| net.rects.iter().any(|rect| x >= rect.x0 && x <= rect.x1 && z >= rect.z0 && z <= rect.z1));
            match inside {
                Some(net) => assert_eq!(*owner, Owner::Net(net)),
                None if p >= nx => assert_eq!(*owner, Owner::Free),
                None => {}
            }
        }
        let cells = nx - 1;
        for k in 0..mesh.nz() - 1 {
            let centre = 0.5 * (mesh.z[k] + mesh.z[k + 1]);
            let band = section.bands.iter().find(|band| centre > band.z0 && centre < band.z1).unwrap();
            assert_eq!(mesh.cell_eps[k * cells], band.eps_r);
        }
    }

    #[test]
    fn a_broken_section_fails() {
        let mut section = varied_sections().remove(0);
        section.bands[1].eps_r = -1.0;
        assert!(build(&section, 0).is_err());
    }

    #[test]
    fn level_0_stays_under_20000_nodes_for_every_sky130a_layer() {
        let stack = crate::kit::load("sky130A").unwrap();
        for conductor in &stack.conductors {
            let (width, space) = (conductor.min_width.value, conductor.min_spacing.value);
            for (width_factor, space_factor) in [(1.0, 1.0), (4.0, 1.0), (1.0, 8.0), (4.0, 8.0)] {
                let section = crate::section::pattern(&stack, &conductor.name, 4, width * width_factor, space * space_factor).unwrap();
                let nodes = build(&section, 0).unwrap().nodes();
                eprintln!("{} w {:.3} um s {:.3} um: {nodes} nodes", conductor.name, width * width_factor, space * space_factor);
                assert!(nodes < 20_000, "{} {width_factor}x {space_factor}x: {nodes} nodes", conductor.name);
            }
        }
    }

    #[test]
    fn a_mesh_at_the_node_limit_passes_and_one_row_more_fails() {
        assert!(check_size(2000, 2000, 0).is_ok());
        let error = check_size(2000, 2001, 0).unwrap_err();
        assert!(error.0.contains("over the limit of 4000000; even level 0 is over it"), "{error}");
        assert!(check_size(1001, 1001, 0).is_ok());
        let error = check_size(1001, 1001, 1).unwrap_err();
        assert!(error.0.contains("the finest level for this section is 0"), "{error}");
    }

    #[test]
    fn level_99_fails_before_it_allocates() {
        let section = &varied_sections()[0];
        let error = build(section, 99).unwrap_err();
        assert!(error.0.starts_with("mesh level 99 would have"), "{error}");
        assert!(error.0.contains("the finest level for this section is"), "{error}");
        assert!(build(section, u32::MAX).is_err());
    }
}
