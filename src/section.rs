use crate::error::{Error, Result};
use crate::stack::Stack;
use serde::Deserialize;
use std::collections::HashMap;
use std::ops::Range;
use std::path::Path;
use toml::Spanned;

// x-z rectangle, um
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rect {
    pub x0: f64,
    pub x1: f64,
    pub z0: f64,
    pub z1: f64,
}

// dielectric band, um
#[derive(Debug, Clone, PartialEq)]
pub struct Band {
    pub z0: f64,
    pub z1: f64,
    pub eps_r: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub rects: Vec<Rect>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bottom {
    Ground,
    Neumann,
}

/// Side and top walls are Neumann. Grounded rectangles and a `Bottom::Ground` plane are at 0 V.
#[derive(Debug, Clone, PartialEq)]
pub struct CrossSection {
    pub x_min: f64,
    pub x_max: f64,
    pub z_min: f64,
    pub z_max: f64,
    pub bottom: Bottom,
    pub bands: Vec<Band>,
    pub nets: Vec<Net>,
    pub grounded: Vec<Rect>,
}

// The Neumann walls are the magnetic walls of "An Efficient Algorithm for the Parameter Extraction
// of 3-D Interconnect Structures in the VLSI Circuits: Domain-Decomposition Method", section III.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Domain {
    // in units of max(pitch, thickness)
    pub lateral: f64, // outer line edge to each side wall
    pub top: f64,     // top of the stack to the top wall
}

impl Domain {
    // Doubling both distances moves c_self and c_couple by under 0.1 % (met1, four lines at minimum pitch).
    pub const DEFAULT: Domain = Domain { lateral: 25.0, top: 15.0 };
}

pub const SAME_POINT: f64 = 1e-9; // um; closer points are one grid line

impl Rect {
    pub fn width(&self) -> f64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> f64 {
        self.z1 - self.z0
    }

    pub fn holds(&self, x: f64, z: f64) -> bool {
        x >= self.x0 - SAME_POINT && x <= self.x1 + SAME_POINT && z >= self.z0 - SAME_POINT && z <= self.z1 + SAME_POINT
    }

    fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 + SAME_POINT
            && other.x0 <= self.x1 + SAME_POINT
            && self.z0 <= other.z1 + SAME_POINT
            && other.z0 <= self.z1 + SAME_POINT
    }
}

fn check_band(band: &Band, from_z: f64) -> Result<()> {
    if !(band.eps_r.is_finite() && band.eps_r > 0.0) {
        crate::fail!("band {}..{} um has eps_r {}", band.z0, band.z1, band.eps_r);
    }
    let continues = (band.z0 - from_z).abs() <= SAME_POINT && band.z1 > band.z0;
    if !continues {
        crate::fail!("band {}..{} um does not continue upward from z = {from_z} um", band.z0, band.z1);
    }
    Ok(())
}

// duplicate name or touching pair
fn clash(nets: &[Net]) -> Option<(usize, String)> {
    let mut names = HashMap::new();
    for (index, net) in nets.iter().enumerate() {
        if names.insert(net.name.as_str(), index).is_some() {
            return Some((index, format!("net {} is named twice", net.name)));
        }
    }

    // sweep by left edge
    let mut rects: Vec<(usize, &Rect)> = nets.iter().enumerate().flat_map(|(index, net)| net.rects.iter().map(move |rect| (index, rect))).collect();
    rects.sort_by(|a, b| a.1.x0.total_cmp(&b.1.x0));
    let mut open: Vec<(usize, &Rect)> = Vec::new();
    let mut first: Option<(usize, usize)> = None;
    for (owner, rect) in rects {
        open.retain(|(_, other)| other.x1 + SAME_POINT >= rect.x0);
        for (other_owner, other) in &open {
            if *other_owner != owner && rect.touches(other) {
                let pair = (owner.max(*other_owner), owner.min(*other_owner));
                if first.is_none_or(|seen| pair < seen) {
                    first = Some(pair);
                }
            }
        }
        open.push((owner, rect));
    }
    first.map(|(later, earlier)| (later, format!("nets {} and {} touch", nets[later].name, nets[earlier].name)))
}

// gap between intervals
fn gap(a0: f64, a1: f64, b0: f64, b1: f64) -> Option<f64> {
    if a1 < b0 {
        Some(b0 - a1)
    } else if b1 < a0 {
        Some(a0 - b1)
    } else {
        None
    }
}

impl CrossSection {
    pub fn validate(&self) -> Result<()> {
        self.check_domain()?;
        if self.bands.is_empty() {
            crate::fail!("no dielectric band");
        }
        let mut z = self.z_min;
        for band in &self.bands {
            check_band(band, z)?;
            z = band.z1;
        }
        self.check_bands_end()?;
        if self.nets.is_empty() {
            crate::fail!("no net");
        }
        for net in &self.nets {
            self.check_net(net)?;
        }
        if let Some((_, clash)) = clash(&self.nets) {
            return Err(Error(clash));
        }
        for rect in &self.grounded {
            self.check_grounded(rect)?;
        }
        Ok(())
    }

    fn check_domain(&self) -> Result<()> {
        let finite = [self.x_min, self.x_max, self.z_min, self.z_max].iter().all(|value| value.is_finite());
        if !finite || self.x_min >= self.x_max || self.z_min >= self.z_max {
            crate::fail!("empty or non-finite domain x {}..{}, z {}..{} um", self.x_min, self.x_max, self.z_min, self.z_max);
        }
        Ok(())
    }

    fn check_bands_end(&self) -> Result<()> {
        let end = self.bands.last().map(|band| band.z1).unwrap_or(self.z_min);
        if (end - self.z_max).abs() > SAME_POINT {
            crate::fail!("bands end at z = {end} um, the top wall is at {} um", self.z_max);
        }
        Ok(())
    }

    fn check_rect(&self, owner: &str, rect: &Rect) -> Result<()> {
        let sized = [rect.x0, rect.x1, rect.z0, rect.z1].iter().all(|value| value.is_finite()) && rect.width() > 0.0 && rect.height() > 0.0;
        let inside = rect.x0 >= self.x_min - SAME_POINT
            && rect.x1 <= self.x_max + SAME_POINT
            && rect.z0 >= self.z_min - SAME_POINT
            && rect.z1 <= self.z_max + SAME_POINT;
        if !sized || !inside {
            crate::fail!("{owner} rectangle [{}, {}, {}, {}] um is empty or outside the domain", rect.x0, rect.x1, rect.z0, rect.z1);
        }
        Ok(())
    }

    // net against domain and ground
    fn check_net(&self, net: &Net) -> Result<()> {
        let name = &net.name;
        if net.rects.is_empty() {
            crate::fail!("net {name} has no rectangle");
        }
        for rect in &net.rects {
            self.check_rect(&format!("net {name}"), rect)?;
            if self.bottom == Bottom::Ground && rect.z0 <= self.z_min + SAME_POINT {
                crate::fail!("net {name} touches the ground plane");
            }
            if self.grounded.iter().any(|other| rect.touches(other)) {
                crate::fail!("net {name} touches a grounded rectangle");
            }
        }
        Ok(())
    }

    fn check_grounded(&self, rect: &Rect) -> Result<()> {
        self.check_rect("grounded", rect)?;
        if let Some(net) = self.nets.iter().find(|net| net.rects.iter().any(|r| rect.touches(r))) {
            crate::fail!("grounded rectangle [{}, {}, {}, {}] um touches net {}", rect.x0, rect.x1, rect.z0, rect.z1, net.name);
        }
        Ok(())
    }

    // smallest width, height or clearance
    pub fn smallest_feature(&self) -> f64 {
        let mut conductors: Vec<(usize, Rect)> = Vec::new();
        for (index, net) in self.nets.iter().enumerate() {
            conductors.extend(net.rects.iter().map(|rect| (index, *rect)));
        }
        let ground = self.nets.len();
        conductors.extend(self.grounded.iter().map(|rect| (ground, *rect)));

        let mut smallest = f64::INFINITY;
        for (index, (owner, rect)) in conductors.iter().enumerate() {
            smallest = smallest.min(rect.width()).min(rect.height());
            if *owner != ground && self.bottom == Bottom::Ground {
                smallest = smallest.min(rect.z0 - self.z_min);
            }
            for (other_owner, other) in &conductors[index + 1..] {
                if owner == other_owner {
                    continue;
                }
                if let Some(clearance) =
                    gap(rect.x0, rect.x1, other.x0, other.x1).filter(|_| gap(rect.z0, rect.z1, other.z0, other.z1).is_none())
                {
                    smallest = smallest.min(clearance);
                }
                if let Some(clearance) =
                    gap(rect.z0, rect.z1, other.z0, other.z1).filter(|_| gap(rect.x0, rect.x1, other.x0, other.x1).is_none())
                {
                    smallest = smallest.min(clearance);
                }
            }
        }
        smallest
    }
}

// equal lines, line0 leftmost
pub fn pattern(stack: &Stack, layer: &str, lines: usize, width: f64, space: f64) -> Result<CrossSection> {
    pattern_in(stack, layer, lines, width, space, Domain::DEFAULT)
}

pub fn pattern_in(stack: &Stack, layer: &str, lines: usize, width: f64, space: f64, domain: Domain) -> Result<CrossSection> {
    let conductor = stack.conductor(layer)?;
    crate::arguments::lines(lines)?;
    crate::arguments::width_space(width, space)?;
    if stack.dielectrics.is_empty() {
        crate::fail!("pattern: kit {} has no dielectric", stack.kit);
    }
    let thickness = conductor.thickness.value;
    let z_bottom = conductor.z_bottom.value;
    let stack_top = stack.top();
    if conductor.z_top() > stack_top + SAME_POINT {
        crate::fail!("pattern: {layer} top at {} um is above the dielectric stack ({} um)", conductor.z_top(), stack_top);
    }

    let scale = (width + space).max(thickness);
    let span = lines as f64 * width + (lines - 1) as f64 * space;
    let left = -span / 2.0;
    let nets = (0..lines)
        .map(|index| {
            let x0 = left + index as f64 * (width + space);
            Net { name: format!("line{index}"), rects: vec![Rect { x0, x1: x0 + width, z0: z_bottom, z1: z_bottom + thickness }] }
        })
        .collect();

    let mut bands: Vec<Band> = stack
        .dielectrics
        .iter()
        .map(|dielectric| Band { z0: dielectric.z_bottom, z1: dielectric.z_top, eps_r: dielectric.eps_r.value })
        .collect();
    let z_max = stack_top + domain.top * scale;
    if let Some(top) = bands.last_mut() {
        top.z1 = z_max;
    }

    let section = CrossSection {
        x_min: left - domain.lateral * scale,
        x_max: -left + domain.lateral * scale,
        z_min: 0.0,
        z_max,
        bottom: Bottom::Ground,
        bands,
        nets,
        grounded: Vec::new(),
    };
    section.validate().map_err(|error| Error(format!("pattern of {} {layer}: {error}", stack.kit)))?;
    Ok(section)
}

// CLOSED-FORM CASE FILES

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    x: Spanned<[f64; 2]>,
    z: Spanned<[f64; 2]>,
    bottom: Spanned<String>,
    band: Vec<Spanned<BandEntry>>, // bottom to top
    net: Vec<Spanned<NetEntry>>,
    #[serde(default)]
    grounded: Vec<Spanned<[f64; 4]>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BandEntry {
    z: [f64; 2],
    eps_r: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct NetEntry {
    name: String,
    rects: Vec<[f64; 4]>, // [x0, x1, z0, z1]
}

fn line_of(text: &str, span: Range<usize>) -> usize {
    1 + text[..span.start.min(text.len())].matches('\n').count()
}

fn rect_of(corners: [f64; 4]) -> Rect {
    Rect { x0: corners[0], x1: corners[1], z0: corners[2], z1: corners[3] }
}

// case file, lengths in um
pub fn read_case(path: &Path) -> Result<CrossSection> {
    let shown = path.display();
    let text = crate::files::read(path)?;
    let file: CaseFile = toml::from_str(&text).map_err(|error| match error.span() {
        Some(span) => Error(format!("{shown}:{}: {}", line_of(&text, span), error.message().trim())),
        None => Error(format!("{shown}: {}", error.message().trim())),
    })?;
    let at = |span: Range<usize>| format!("{shown}:{}", line_of(&text, span));

    let bottom = match file.bottom.get_ref().as_str() {
        "ground" => Bottom::Ground,
        "neumann" => Bottom::Neumann,
        other => crate::fail!("{}: bottom must be \"ground\" or \"neumann\", not \"{other}\"", at(file.bottom.span())),
    };
    let [x_min, x_max] = *file.x.get_ref();
    let [z_min, z_max] = *file.z.get_ref();
    let mut section = CrossSection { x_min, x_max, z_min, z_max, bottom, bands: Vec::new(), nets: Vec::new(), grounded: Vec::new() };
    section.check_domain().map_err(|error| Error(format!("{}: {error}", at(file.x.span()))))?;

    // each entry checked as added
    let mut z = z_min;
    for entry in &file.band {
        let band = Band { z0: entry.get_ref().z[0], z1: entry.get_ref().z[1], eps_r: entry.get_ref().eps_r };
        check_band(&band, z).map_err(|error| Error(format!("{}: {error}", at(entry.span()))))?;
        z = band.z1;
        section.bands.push(band);
    }
    if section.bands.is_empty() {
        crate::fail!("{shown}: no [[band]]");
    }
    section.check_bands_end().map_err(|error| Error(format!("{}: {error}", at(file.z.span()))))?;
    for entry in &file.grounded {
        let rect = rect_of(*entry.get_ref());
        section.check_grounded(&rect).map_err(|error| Error(format!("{}: {error}", at(entry.span()))))?;
        section.grounded.push(rect);
    }
    for entry in &file.net {
        let net =
            Net { name: entry.get_ref().name.clone(), rects: entry.get_ref().rects.iter().map(|corners| rect_of(*corners)).collect() };
        section.check_net(&net).map_err(|error| Error(format!("{}: {error}", at(entry.span()))))?;
        section.nets.push(net);
    }
    // clash named by later net
    if let Some((index, clash)) = clash(&section.nets) {
        crate::fail!("{}: {clash}", at(file.net[index].span()));
    }
    section.validate().map_err(|error| Error(format!("{shown}: {error}")))?;
    Ok(section)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stack::{Conductor, Dielectric, Provenance, Sourced};

    fn typed(value: f64) -> Sourced {
        Sourced::new(value, vec![Provenance { file: "hand-built".into(), line: 0, rule: "test value".into() }])
    }

    // round values, not a kit's
    fn hand_stack() -> Stack {
        let conductor = |name: &str, z: f64, thickness: f64| Conductor {
            name: name.into(),
            z_bottom: typed(z),
            thickness: typed(thickness),
            sheet_resistance: typed(0.1),
            min_width: typed(0.2),
            min_spacing: typed(0.2),
        };
        let band = |z_bottom: f64, z_top: f64, eps: f64| Dielectric { name: format!("{z_bottom}"), z_bottom, z_top, eps_r: typed(eps) };
        Stack {
            kit: "hand".into(),
            conductors: vec![conductor("lower", 1.0, 0.3), conductor("upper", 2.0, 0.5)],
            dielectrics: vec![band(0.0, 1.0, 3.9), band(1.0, 2.0, 4.2), band(2.0, 2.5, 4.5)],
            above_top: Provenance { file: "hand-built".into(), line: 0, rule: "test value".into() },
            checks: Vec::new(),
        }
    }

    #[test]
    fn pattern_centres_named_lines_in_the_stack() {
        let section = pattern(&hand_stack(), "lower", 4, 0.2, 0.3).unwrap();
        let names: Vec<&str> = section.nets.iter().map(|net| net.name.as_str()).collect();
        assert_eq!(names, ["line0", "line1", "line2", "line3"]);
        let first = section.nets[0].rects[0];
        let last = section.nets[3].rects[0];
        assert!((first.x0 + last.x1).abs() < 1e-12 && (first.width() - 0.2).abs() < 1e-12);
        assert!((section.nets[1].rects[0].x0 - first.x1 - 0.3).abs() < 1e-12);
        assert_eq!((first.z0, first.z1), (1.0, 1.3));

        // wall scale of 0.5 um
        assert!((first.x0 - section.x_min - Domain::DEFAULT.lateral * 0.5).abs() < 1e-9);
        assert!((section.x_max - last.x1 - Domain::DEFAULT.lateral * 0.5).abs() < 1e-9);
        assert!((section.z_max - 2.5 - Domain::DEFAULT.top * 0.5).abs() < 1e-9);
        assert_eq!(section.bottom, Bottom::Ground);
        assert_eq!(section.bands.len(), 3);
        assert_eq!((section.bands[2].z0, section.bands[2].eps_r), (2.0, 4.5));
        assert_eq!(section.bands[2].z1, section.z_max);
        assert!((section.smallest_feature() - 0.2).abs() < 1e-12);
    }

    #[test]
    fn pattern_scales_the_domain_by_the_thickness_when_it_is_larger() {
        let section = pattern_in(&hand_stack(), "upper", 1, 0.1, 0.1, Domain { lateral: 2.0, top: 3.0 }).unwrap();
        assert!((section.x_max - 0.05 - 2.0 * 0.5).abs() < 1e-12);
        assert!((section.z_max - 2.5 - 3.0 * 0.5).abs() < 1e-12);
    }

    #[test]
    fn pattern_refuses_bad_requests() {
        let stack = hand_stack();
        assert!(pattern(&stack, "lower", 0, 0.2, 0.2).is_err());
        assert!(pattern(&stack, "lower", 2, 0.0, 0.2).is_err());
        assert!(pattern(&stack, "lower", 2, 0.2, -0.1).is_err());
        assert!(pattern(&stack, "lower", 2, f64::NAN, 0.2).is_err());
        let error = pattern(&stack, "nolayer", 2, 0.2, 0.2).unwrap_err();
        assert!(error.0.contains("lower, upper"), "{error}");
    }

    #[test]
    fn pattern_lines_from_one_to_the_cap() {
        let stack = hand_stack();
        assert_eq!(pattern(&stack, "lower", 1, 0.2, 0.2).unwrap().nets.len(), 1);
        assert_eq!(pattern(&stack, "lower", 64, 0.2, 0.2).unwrap().nets.len(), 64);
        assert_eq!(pattern(&stack, "lower", 65, 0.2, 0.2).unwrap_err().0, "--lines 65 is over the cap of 64");
        assert!(pattern(&stack, "lower", 0, 0.2, 0.2).unwrap_err().0.contains("at least one line"));
    }

    // side by side, last first
    fn many_lines(count: usize) -> CrossSection {
        let mut section = pattern(&hand_stack(), "lower", 1, 0.2, 0.2).unwrap();
        section.nets = (0..count)
            .rev()
            .map(|index| {
                let x0 = index as f64 * 0.4;
                Net { name: format!("line{index}"), rects: vec![Rect { x0, x1: x0 + 0.2, z0: 1.0, z1: 1.3 }] }
            })
            .collect();
        section.x_min = -1.0;
        section.x_max = count as f64 * 0.4 + 1.0;
        section
    }

    #[test]
    fn a_large_net_list_is_checked_in_one_sweep() {
        let count = 100_000;
        assert!(many_lines(count).validate().is_ok());

        let mut touching = many_lines(count);
        touching.nets[10].rects[0].x1 += 0.2;
        let error = touching.validate().unwrap_err().0;
        assert_eq!(error, format!("nets line{} and line{} touch", count - 11, count - 11 + 1));

        let mut twice = many_lines(count);
        twice.nets[count - 1].name = "line7".into();
        assert_eq!(twice.validate().unwrap_err().0, "net line7 is named twice");
    }

    #[test]
    fn the_first_touching_pair_is_named_whatever_the_order() {
        let mut section = many_lines(6);
        section.nets[1].rects[0].x1 += 0.2;
        section.nets[4].rects[0].x1 += 0.2;
        let forward = section.validate().unwrap_err().0;
        section.nets.reverse();
        let backward = section.validate().unwrap_err().0;
        assert_eq!(forward, "nets line4 and line5 touch");
        assert_eq!(backward, "nets line2 and line1 touch");
    }

    #[test]
    fn touching_conductors_fail() {
        let mut section = pattern(&hand_stack(), "lower", 2, 0.2, 0.2).unwrap();
        section.nets[1].rects[0].x0 = section.nets[0].rects[0].x1;
        assert!(section.validate().unwrap_err().0.contains("touch"));
        let mut grounded = pattern(&hand_stack(), "lower", 1, 0.2, 0.2).unwrap();
        grounded.nets[0].rects[0].z0 = 0.0;
        assert!(grounded.validate().unwrap_err().0.contains("ground plane"));
    }

    // CASE FILES

    fn written(name: &str, text: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-section-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    const GOOD: &str = r#"x = [0.0, 2.0]
z = [0.0, 1.0]
bottom = "ground"

[[band]]
z = [0.0, 0.4]
eps_r = 3.9

[[band]]
z = [0.4, 1.0]
eps_r = 7.0

[[net]]
name = "plate"
rects = [[0.0, 2.0, 0.6, 0.8]]
"#;

    #[test]
    fn a_case_file_is_read() {
        let section = read_case(&written("good.toml", GOOD)).unwrap();
        assert_eq!((section.x_min, section.x_max, section.z_max), (0.0, 2.0, 1.0));
        assert_eq!(section.bands[1], Band { z0: 0.4, z1: 1.0, eps_r: 7.0 });
        assert_eq!(section.nets[0].rects[0], Rect { x0: 0.0, x1: 2.0, z0: 0.6, z1: 0.8 });
    }

    #[test]
    fn a_missing_case_file_fails_with_its_name() {
        let path = std::env::temp_dir().join("udcap-no-such-case.toml");
        let error = read_case(&path).unwrap_err();
        assert!(error.0.contains("udcap-no-such-case.toml"), "{error}");
    }

    #[test]
    fn a_garbled_case_file_fails_with_file_and_line() {
        let cases = [
            ("syntax.toml", GOOD.replace("eps_r = 7.0", "eps_r = = 7.0"), 11),
            ("negative.toml", GOOD.replace("eps_r = 7.0", "eps_r = -7.0"), 9),
            ("gap.toml", GOOD.replace("z = [0.4, 1.0]", "z = [0.5, 1.0]"), 9),
            ("short.toml", GOOD.replace("z = [0.4, 1.0]", "z = [0.4, 0.9]"), 2),
            ("ground.toml", GOOD.replace("0.6, 0.8", "0.0, 0.8"), 13),
            ("outside.toml", GOOD.replace("0.6, 0.8", "0.6, 1.8"), 13),
            ("bottom.toml", GOOD.replace("\"ground\"", "\"floor\""), 3),
            ("unknown.toml", GOOD.replace("eps_r = 3.9", "eps_r = 3.9\ncolour = 1"), 8),
            ("missing.toml", GOOD.replace("x = [0.0, 2.0]\n", ""), 1),
        ];
        for (name, text, line) in cases {
            let path = written(name, &text);
            let error = read_case(&path).unwrap_err();
            let expected = format!("{}:{line}:", path.display());
            assert!(error.0.starts_with(&expected), "{name}: {error}");
        }
    }

    #[test]
    fn the_project_case_files_read() {
        let folder = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/closed_form");
        let mut count = 0;
        for entry in std::fs::read_dir(folder).unwrap() {
            read_case(&entry.unwrap().path()).unwrap();
            count += 1;
        }
        assert!(count >= 4);
    }
}
